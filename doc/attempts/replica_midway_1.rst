Replica midway, attempt 1
=========================

Change: the replica's load MIM capacitor goes from 2.57 x 2.57 um to 2.545
x 2.545 um, with the pixel, the column bias and the reference string
unchanged. The smaller load makes the replica read a little more like a
valley, so its level on the column line rises by about the same amount at
every corner. The patch beside this record holds the one line in
cells/replica.spice.

Commit it applies to: cd6e1cc.

Runs: the swing testbench on the pixel's and comparator's Magic
extractions (their layout entries in signoff/madcap.toml), from an export
of cd6e1cc with its layouts built by ``make all`` (build/parent), and from
a second export with the patch applied (build/parent_rm1). Each command was
given from the root of its export::

    signoff sim signoff/madcap.toml swing --corner typical -j 1 --samples 0 --out build/runs/parent_base_swing_typical
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/parent_base_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/parent_base_swing_fast_hot
    signoff sim signoff/madcap.toml swing --corner typical -j 1 --samples 0 --out build/runs/rm1_swing_typical
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/rm1_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/rm1_swing_fast_hot
    signoff sim signoff/madcap.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/parent_base_pixel_read
    signoff sim signoff/madcap.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/rm1_pixel_read

The mismatch rows of pixel_read were left out (``--samples 0``). The
column and margin benches were not run.

Result: the row is missed at slow_cold and fast_hot. The resize moves the
replica by 5.4 to 5.6 mV at every corner, so it centres the spread, but the
spread itself stays at 96.6 mV against the 80 mV that the +-40 mV window
allows. The figures are given in the following table.

=====================================  =========  =========  ===========
Figure                                 Baseline   Attempt    Limit
=====================================  =========  =========  ===========
Replica from midway, typical           -9.1 mV    -3.5 mV    +-40 mV
Replica from midway, slow_cold         -55.4 mV   -49.9 mV   +-40 mV
Replica from midway, fast_hot          +41.2 mV   +46.6 mV   +-40 mV
Swing, column, typical                 792.0 mV   792.0 mV   600 mV min
Swing, column, slow_cold               732.9 mV   732.9 mV   600 mV min
Swing, column, fast_hot                836.3 mV   836.3 mV   600 mV min
Ridge M2 headroom, fast_hot            0.139 V    0.139 V    0.1 V min
Valley M4 headroom, slow_cold          0.104 V    0.104 V    0.1 V min
=====================================  =========  =========  ===========

The 600 mV swing row is the specification's stretch row, and the swing at
slow_cold stays above the 650 mV aimed at. The ridge and valley figures do
not move, since the replica is read in a row of its own. They differ from
those of f45679d because cd6e1cc still has vr at 0.600 VDD. The pixel_read
testbench's replica figure moves the same way, from -13.2, -61.0 and +39.5
mV to -7.4, -55.4 and +45.3 mV at typical, slow_cold and fast_hot.