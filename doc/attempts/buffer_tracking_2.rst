Buffer tracking, attempt 2
==========================

Change: the input pair is lengthened to 2/4 a device as in attempt 1, and
the mirror from 20/1 to 40/2 a device (four 10/2 fingers), which keeps the
mirror's W/L and so its V_SG, and halves the output conductance of M4.

Commit it applies to: ce5ce3a.

Runs: the window testbench on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/base_window
    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/BT2_window

The schematic pixel has none of the drawn plate's wiring on P, so its
valley share level sits about 70 mV lower than the extracted one, below
the input floor at slow_cold. The same runs are therefore repeated on the
pixel's Magic extraction of ce5ce3a, given through the pixel's
``netlist`` key, unchanged (build/var/base) and with the OTA devices
resized as in the patch (build/var/BT2)::

    signoff sim build/var/base/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/base/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/BT2/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/BT2/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/base/ext.toml swing --corner slow_cold -j 1 --out build/var/base/o_ext_swing_slow_cold
    signoff sim build/var/BT2/ext.toml swing --corner slow_cold -j 1 --out build/var/BT2/o_ext_swing_slow_cold
    signoff sim build/var/base/ext.toml stability --corner slow_cold -j 1 --out build/var/base/o_ext_stability_slow_cold
    signoff sim build/var/BT2/ext.toml stability --corner slow_cold -j 1 --out build/var/BT2/o_ext_stability_slow_cold

Result: the row is missed at every corner, and the column no longer reads
at slow_cold. The figures are given in the following table (schematic,
then extracted, in each cell).

====================================  ===================  ===================  ==========
Figure                                Baseline             Attempt              Limit
====================================  ===================  ===================  ==========
Tracking error, typical               3.57, 2.62 mV        1.30, 1.07 mV        1 mV max
Tracking error, slow_cold             3.69, 2.83 mV        1.66, 1.44 mV        1 mV max
Tracking error, fast_hot              3.82, 2.65 mV        1.38, 1.08 mV        1 mV max
Loop gain, slow_cold to fast_hot      80 to 95             154 to 201
Floor gap, slow_cold                  -11.0, 57.5 mV       18.4, 51.2 mV        30 mV min
Ceiling gap, slow_cold                108.2, 108.2 mV      74.8, 74.8 mV        30 mV min
Floor gap, fast_hot at 1.62 V         86.4, 174.1 mV       87.7, 132.3 mV       30 mV min
Share settling, slow_cold             1.02, 0.72 mV        0.98, 0.66 mV        1 mV max
Buffer phase margin, slow_cold, ext.  78.1 deg             68.3 deg             55 deg min
Gain phase margin, slow_cold, ext.    94.1 deg             87.3 deg             55 deg min
Swing, column, slow_cold, extracted   496.9 mV             not measured         350 mV min
====================================  ===================  ===================  ==========

The mirror adds only 0.02 mV at slow_cold to what the longer pair gives,
because M1's output conductance, not M4's, dominates there, and the
longer mirror still costs 33 mV of ceiling. In the column at slow_cold
the levels at the five strobes were 0.716, 0.671, 0.651, 0.637 and
0.701 V, so the valley did not read above the ridge.
