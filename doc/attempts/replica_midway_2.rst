Replica midway, attempt 2
=========================

Change: the reference span vpre - vx is narrowed from 0.330 to 0.231 VDD
on the same res_high_po string of 330 um. vx rises from 0.370 to 0.436 VDD
and vpre falls from 0.700 to 0.667 VDD, while vr stays at 0.598 VDD. The
span is narrowed about 0.590 VDD, the mean of the ridge and valley share
levels, so the column's ridge and valley levels close in by about the
same amount from either side and the M2 and M4 headroom rows stay near
each other at vr as it is. The replica MIM is unchanged. The patch beside
this record holds the four lengths in cells/column_bias.spice, which are
given in the following table.

=========  ==========  ==========
Resistor   f45679d     Attempt
=========  ==========  ==========
xrtop      99 um       109.9 um
xrpre      33.5 um     22.6 um
xrmid      75.4 um     53.6 um
xrbot      122.1 um    143.9 um
=========  ==========  ==========

Commit it applies to: f45679d.

Runs: the swing and pixel_read testbenches on the pixel's and comparator's
Magic extractions (their layout entries in signoff/madcap.toml). The
baseline was run from a worktree at f45679d, the attempt from an export
of f45679d with the patch applied (build/rm2_070). The span was first
narrowed to 0.76 and 0.72 of its value (build/rm2, build/rm2_072). At
0.76 the replica sat at -42.2 and +37.1 mV from midway at slow_cold and
fast_hot, with a swing of 549.9 and 643.7 mV, and at 0.72 at -40.4 mV
at slow_cold. Each command was given from the root of its tree::

    signoff sim signoff/madcap.toml swing --corner typical -j 1 --samples 0 --out build/runs/base_swing_typical
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/base_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/base_swing_fast_hot
    signoff sim signoff/madcap.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/base_pixel_read
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/rm2_k076_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/rm2_k076_swing_fast_hot
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/rm2_k072_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner typical -j 1 --samples 0 --out build/runs/rm2_k070_swing_typical
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/rm2_k070_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/rm2_k070_swing_fast_hot
    signoff sim signoff/madcap.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/rm2_k070_pixel_read

The mismatch rows of pixel_read were left out (``--samples 0``). The
column, margin and window benches were not run.

Result: the row is met at the three corners, with 0.5 mV to spare at
slow_cold, but the swing falls below the 600 mV stretch row at every
corner. The figures are given in the following table.

=====================================  =========  =========  ===========
Figure                                 Baseline   Attempt    Limit
=====================================  =========  =========  ===========
Replica from midway, typical           -3.3 mV    -3.8 mV    +-40 mV
Replica from midway, slow_cold         -51.1 mV   -39.5 mV   +-40 mV
Replica from midway, fast_hot          +52.1 mV   +34.0 mV   +-40 mV
Swing, column, typical                 792.1 mV   548.9 mV   600 mV min
Swing, column, slow_cold               733.7 mV   502.3 mV   600 mV min
Swing, column, fast_hot                836.4 mV   594.1 mV   600 mV min
Ridge M2 headroom, fast_hot            0.122 V    0.256 V    0.1 V min
Valley M4 headroom, slow_cold          0.120 V    0.270 V    0.1 V min
Valley floor gap in read, slow_cold    35.7 mV    61.0 mV    30 mV min
Swing with 9 fF plate load, slow_cold  566.9 mV   386.4 mV   350 mV min
=====================================  =========  =========  ===========

The 600 mV swing row is the specification's stretch row, and 650 mV at
slow_cold is the level aimed at. The headroom and floor rows gain from
the narrower span.

The replica's distance from midway does not shrink in proportion to the
span. Over the three spans run at slow_cold it follows about
-13 mV - 38 mV x (span / 0.330 VDD), and at fast_hot about
-9 mV + 61 mV x (span / 0.330 VDD). The part that does not scale with the
span pulls both corners downward, so slow_cold limits the attempt and the
spread between the corners falls only to 73.5 mV. Even with the replica
centred again by its MIM as in attempt 1, a spread of 80 mV allows no more
than about 0.77 of the present span, or a swing of about 555 mV at
slow_cold.
