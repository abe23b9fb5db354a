Read switch, attempt 3
======================

Change: the T-switch and the switched well are combined. Two halves in
series, each an NMOS of 4/0.15 (two 2/0.15 fingers) and a PMOS of 12/0.15
(four 3/0.15 fingers), join at a middle node parked at vpre by a 0.42/0.15
PMOS while sel is low. All eight PMOS fingers sit in one n-well, tied to O
through two 0.42/1 PMOS in series while sel is high and to vdd through a
0.42/1 PMOS while sel is low. The pixel_read testbench also checks the p+
junctions on O and on the column line against that well. The patch beside
this record holds both changes.

Commit it applies to: ce5ce3a.

Runs: the on-resistance on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/base_switches_sc
    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/SR3_switches

The column swing at fast_hot on the pixel's Magic extraction of ce5ce3a,
given through the pixel's ``netlist`` key, unchanged (build/var/base) and
with the read-switch devices replaced by those of the patch
(build/var/SR3, the added devices carry no extracted wiring)::

    signoff sim build/var/base/ext.toml swing --corner fast_hot -j 1 --out build/var/base/o_ext_swing_fast_hot
    signoff sim build/var/SR3/ext.toml swing --corner fast_hot -j 1 --out build/var/SR3/o_ext_swing_fast_hot

The margin and pixel_read benches were not run.

Result: the on-resistance meets its row, but the replica leaves its
window at fast_hot, so the attempt missed. The figures are given in the
following table.

======================================  =========  =========  ============
Figure                                  Baseline   Attempt    Limit
======================================  =========  =========  ============
Read on-resistance, slow_cold           365.5 k    75.9 k     100 kOhm max
Swing, column, fast_hot                 620.1 mV   561.4 mV   350 mV min
Replica from midway, fast_hot           +37.7 mV   +49.0 mV   +-40 mV
Read errors in the swing run            none       none
======================================  =========  =========  ============

The valley level on the column falls from 1.451 to 1.407 V while the
ridge rises from 0.831 to 0.845 V. The series halves double the switch
capacitance on the column side for the same on-resistance as attempt 1,
which reaches the row with one half.
