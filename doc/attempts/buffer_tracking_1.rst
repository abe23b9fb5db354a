Buffer tracking, attempt 1
==========================

Change: the OTA's input pair is lengthened from 2/1 to 2/4 a device (two
1/4 fingers, drawn A B B A), with the mirror and tail unchanged. Near vpre
at slow_cold M1 runs at a V_DS of only about 0.20 V (d1 sits at
VDD - V_SG3, about 0.53 V, and the tail at P - V_GS1, about 0.34 V), and
its output conductance (0.165 uS a finger against a gm of 9.1 uS) sets
most of the tracking error. A longer M1 lowers that conductance and, with
a larger V_GS1, raises its V_DS.

Commit it applies to: ce5ce3a.

Runs: the window testbench on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/base_window
    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/BT1_window

The schematic pixel has none of the drawn plate's wiring on P, so its
valley share level sits about 70 mV lower than the extracted one, below
the input floor at slow_cold. The same runs are therefore repeated on the
pixel's Magic extraction of ce5ce3a, given through the pixel's
``netlist`` key, unchanged (build/var/base) and with the OTA devices
resized as in the patch (build/var/BT1)::

    signoff sim build/var/base/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/base/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/BT1/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/BT1/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/base/ext.toml swing --corner slow_cold -j 1 --out build/var/base/o_ext_swing_slow_cold
    signoff sim build/var/BT1/ext.toml swing --corner slow_cold -j 1 --out build/var/BT1/o_ext_swing_slow_cold

Result: the row is missed at every corner, and the column swing falls
below its limit at slow_cold. The figures are given in the following
table (schematic, then extracted, in each cell).

====================================  ===================  ===================  ==========
Figure                                Baseline             Attempt              Limit
====================================  ===================  ===================  ==========
Tracking error, typical               3.57, 2.62 mV        1.54, 1.26 mV        1 mV max
Tracking error, slow_cold             3.69, 2.83 mV        1.71, 1.46 mV        1 mV max
Tracking error, fast_hot              3.82, 2.65 mV        1.68, 1.31 mV        1 mV max
Loop gain, slow_cold to fast_hot      80 to 95             133 to 167
Floor gap, slow_cold                  -11.0, 57.5 mV       16.2, 49.8 mV        30 mV min
Ceiling gap, slow_cold                108.2, 108.2 mV      107.5, 107.5 mV      30 mV min
Floor gap, fast_hot at 1.62 V         86.4, 174.1 mV       87.8, 133.1 mV       30 mV min
Share settling, slow_cold             1.02, 0.72 mV        0.98, 0.69 mV        1 mV max
Swing, column, slow_cold, extracted   496.9 mV             341.3 mV             350 mV min
====================================  ===================  ===================  ==========

Lengths of 2, 3, 6 and 8 um were also run on the extraction at slow_cold,
with the same window command on build/var/A3, A4, A6 and A7, and gave 2.01, 1.63, 1.67 and 1.71 mV, so the error is lowest near 4 um,
where the falling gm/I_D of the narrow device cancels the gain in output
resistance. The longer pair also raises the valley share level from 0.912
to 0.941 V at slow_cold through its gate capacitance on P, and slows the
gain mode, which together cost the column swing.
