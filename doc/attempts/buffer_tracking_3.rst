Buffer tracking, attempt 3
==========================

Change: the tail current is halved and the pair made wide and long. The
tail device goes from 1.5/2 to 0.75/2 (0.75 uA from the same vbn), and the
input pair from 2/1 to 4/4 a device (two 2/4 fingers). At the lower
current the pair runs deeper in weak inversion, so gm/I_D rises while the
output conductances fall with the current, and V_SG3 and V_GS1 both drop,
which widens the window that the longer pair then uses.

Commit it applies to: ce5ce3a.

Runs: the window testbench on the schematic pixel, from a copy of
signoff/madcap.toml without the pixel's layout entry
(build/schematic.toml), before and after ``git apply`` of the patch::

    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/base_window
    signoff sim build/schematic.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/runs/BT3_window

The schematic pixel has none of the drawn plate's wiring on P, so its
valley share level sits about 70 mV lower than the extracted one, below
the input floor at slow_cold. The same runs are therefore repeated on the
pixel's Magic extraction of ce5ce3a, given through the pixel's
``netlist`` key, unchanged (build/var/base) and with the OTA devices
resized as in the patch (build/var/BT3)::

    signoff sim build/var/base/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/base/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/BT3/ext.toml window --corner typical,slow_cold,fast_hot -j 1 --out build/var/BT3/o_ext_window_typical,slow_cold,fast_hot
    signoff sim build/var/base/ext.toml swing --corner slow_cold -j 1 --out build/var/base/o_ext_swing_slow_cold
    signoff sim build/var/BT3/ext.toml swing --corner slow_cold -j 1 --out build/var/BT3/o_ext_swing_slow_cold
    signoff sim build/var/base/ext.toml stability --corner slow_cold -j 1 --out build/var/base/o_ext_stability_slow_cold
    signoff sim build/var/BT3/ext.toml stability --corner slow_cold -j 1 --out build/var/BT3/o_ext_stability_slow_cold
    signoff sim build/var/base/ext.toml pixel_read --corner slow_cold,fast_hot -j 1 --samples 0 --out build/var/base/o_ext_pixel_read_slow_cold,fast_hot
    signoff sim build/var/BT3/ext.toml pixel_read --corner slow_cold -j 1 --samples 0 --out build/var/BT3/o_ext_pixel_read_slow_cold

Result: on the extraction the error comes within 1 mV at typical and
slow_cold but is 1.02 mV at fast_hot, so the row is missed, and the swing
falls below its limit. The figures are given in the following table
(schematic, then extracted, in each cell).

====================================  ===================  ===================  ==========
Figure                                Baseline             Attempt              Limit
====================================  ===================  ===================  ==========
Tracking error, typical               3.57, 2.62 mV        1.05, 0.94 mV        1 mV max
Tracking error, slow_cold             3.69, 2.83 mV        1.08, 0.99 mV        1 mV max
Tracking error, fast_hot              3.82, 2.65 mV        1.19, 1.02 mV        1 mV max
Loop gain, slow_cold to fast_hot      80 to 95             161 to 177
Floor gap, slow_cold                  -11.0, 57.5 mV       146.4, 160.4 mV      30 mV min
Ceiling gap, slow_cold                108.2, 108.2 mV      129.8, 129.8 mV      30 mV min
Floor gap, fast_hot at 1.62 V         86.4, 174.1 mV       228.9, 248.7 mV      30 mV min
Share settling, slow_cold             1.02, 0.72 mV        0.70, 0.67 mV        1 mV max
Buffer phase margin, slow_cold, ext.  78.1 deg             73.8 deg             55 deg min
Gain phase margin, slow_cold, ext.    94.1 deg             94.5 deg             55 deg min
Gain-mode crossover, slow_cold, ext.  2.24 MHz             0.78 MHz
Swing, pixel_read, slow_cold, ext.    522.4 mV             334.5 mV             350 mV min
Swing, column, slow_cold, extracted   496.9 mV             not measured         350 mV min
====================================  ===================  ===================  ==========

The 16 um2 of M1 gate on P raises the valley share level from 0.912 to
0.971 V at slow_cold, which shortens the step from vpre that the row
measures and accounts for part of the gain in tracking, and shrinks the
share step that the gain stage amplifies. Together with a gain-mode
crossover a third of the baseline's, the column's levels at slow_cold
came out at 0.583, 0.317, 0.370, 0.312 and 0.330 V, and the valley did
not read above the ridge.
