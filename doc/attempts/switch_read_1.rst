Read switch, attempt 1
======================

Change: the two 3/0.15 PMOS fingers of the read switch are moved into an
n-well of their own (rw), with their widths and the 2/0.15 NMOS unchanged.
While sel is high the well is tied to O through two 0.42/1 PMOS in series,
and while sel is low it is tied to vdd through one 0.42/1 PMOS, so the
PMOS has no body effect while it conducts and is in a vdd well while the
pixel is idle. The pixel_read testbench also checks the p+ junctions on O
and on the column line against that well. The patch beside this record
holds both changes.

Commit it applies to: ce5ce3a.

Runs: the on-resistance is judged on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/base_switches_sc
    signoff sim build/schematic.toml switches --corner slow_cold -j 1 --out build/runs/SR1_switches

The column and pixel benches are run on the pixel's Magic extraction of
ce5ce3a (netlists/pixel.spice of a sign-off run), given to ``signoff sim``
through the pixel's ``netlist`` key, with the three read-switch devices
replaced by those of the patch (the added devices carry no extracted
wiring). build/var/base holds the unchanged extraction and build/var/SR1
the changed one, whose configuration also runs the patched pixel_read
testbench::

    signoff sim build/var/base/ext.toml swing --corner fast_hot -j 1 --out build/var/base/o_ext_swing_fast_hot
    signoff sim build/var/SR1/ext.toml swing --corner fast_hot -j 1 --out build/var/SR1/o_ext_swing_fast_hot
    signoff sim build/var/base/ext.toml swing --corner slow_cold -j 1 --out build/var/base/o_ext_swing_slow_cold
    signoff sim build/var/SR1/ext.toml swing --corner slow_cold -j 1 --out build/var/SR1/o_ext_swing_slow_cold
    signoff sim build/var/base/ext.toml pixel_read --corner slow_cold,fast_hot -j 1 --samples 0 --out build/var/base/o_ext_pixel_read_slow_cold,fast_hot
    signoff sim build/var/SR1/ext.toml pixel_read --corner slow_cold,fast_hot -j 1 --samples 0 --out build/var/SR1/o_ext_pixel_read_slow_cold,fast_hot

The margin bench was not run. The mismatch rows of pixel_read were left
out (``--samples 0``).

Result: the row is met. The figures are given in the following table.

======================================  =========  =========  ============
Figure                                  Baseline   Attempt    Limit
======================================  =========  =========  ============
Read on-resistance, slow_cold           365.5 k    76.6 k     100 kOhm max
Swing, column, fast_hot                 620.1 mV   622.4 mV   350 mV min
Replica from midway, fast_hot           +37.7 mV   +35.8 mV   +-40 mV
Swing, column, slow_cold                496.9 mV   512.8 mV   350 mV min
Replica from midway, slow_cold          -36.1 mV   -37.5 mV   +-40 mV
Read errors in the swing runs           none       none
Junction forward bias, worst            0.105 V    0.103 V    0.3 V max
Swing with 9 fF plate load, slow_cold   400.2 mV   396.4 mV   350 mV min
======================================  =========  =========  ============

Because the widths are unchanged, an idle pixel's read switch leaks as
before. A first version (build/var/S1, the same fast_hot swing command)
tied the well to O through one 0.42/0.15 PMOS. At fast_hot its off current
from vdd lifted the idle outputs from 1.35 to 1.87 V, and through their
read switches the column line, so the valley read as a ridge and the
column swing fell to 198 mV. The two long devices in series remove that
path.
