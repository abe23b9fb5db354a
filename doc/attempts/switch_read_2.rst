Read switch, attempt 2
======================

Change: the read switch is made a T-switch. Two halves in series, each an
NMOS of 16/0.15 (two 8/0.15 fingers) and a PMOS of 48/0.15 (six 8/0.15
fingers, well on vdd), join at a middle node, which a 0.42/0.15 PMOS parks
at vpre while sel is low. In an idle pixel the column-side PMOS then has
its gate at vdd and its source at vpre, so it is off by about 0.5 V of
gate drive and the idle O no longer reaches the column line. That is what
lets each half be eight times as wide as the first sizing.

Commit it applies to: ce5ce3a.

Runs: the on-resistance on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/base_switches_sc
    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/SR2_switches

The column swing at fast_hot on the pixel's Magic extraction of ce5ce3a,
given through the pixel's ``netlist`` key, unchanged (build/var/base) and
with the read-switch devices replaced by those of the patch
(build/var/SR2, the added devices carry no extracted wiring)::

    signoff sim build/var/base/ext.toml swing --corner fast_hot -j 1 --out build/var/base/o_ext_swing_fast_hot
    signoff sim build/var/SR2/ext.toml swing --corner fast_hot -j 1 --out build/var/SR2/o_ext_swing_fast_hot

The margin bench was not run.

Result: the on-resistance meets its row, but the column fails at
fast_hot, so the attempt missed. The figures are given in the following
table.

======================================  =========  ================  ============
Figure                                  Baseline   Attempt           Limit
======================================  =========  ================  ============
Read on-resistance, slow_cold           365.5 k    74.9 k            100 kOhm max
Swing, column, fast_hot                 620.1 mV   not measured      350 mV min
Read errors in the swing run            none       valley as ridge
======================================  =========  ================  ============

The column levels at the five strobes (ridge, valley, ridge, valley,
replica) were 0.831, 1.451, 0.823, 1.451 and 1.179 V before and 0.901,
0.748, 0.616, 0.566 and 0.568 V after. The column line falls from row
to row, so the valley never reads above the ridge and the swing
measurement fails. The cause was not isolated.
The wide halves put about eight times the junction and gate capacitance
of the first sizing on O, on the column line and on the select lines.
