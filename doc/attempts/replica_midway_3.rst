Replica midway, attempt 3
=========================

Change: the gain capacitor C1 loses one of its seven 2 x 2 um units, so
the nominal gain G = 1 + C1/C2 falls from 8 to 7 less the losses on N.
In the schematic xc1g is removed. In the layout, the top C1 unit of the
capacitor column becomes a third dummy with its top plate tied to the
wall, and N's strap on metal4 stops at the unit below it. The replica is
the same pixel, so it loses the unit too. The patch beside this record
holds both changes. Its layout extracts and matches the patched schematic
(``signoff extract signoff/pixel.toml pixel`` in an export of f45679d with
the patch applied).

Commit it applies to: f45679d.

Runs: the baseline was run on the pixel's and comparator's Magic
extractions of f45679d, through their layout entries in
signoff/madcap.toml. The attempt was run on an edited extraction of the
pixel, not on the patched layout. ``signoff extract signoff/pixel.toml
pixel`` wrote the extraction of f45679d (the same netlist that the
baseline runs simulated), one of its seven cap_mim_m3_1 instances from N
to vss was deleted (build/c1six/pixel_six_units.spice), and the copy was
given to ``signoff sim`` through the pixel's ``netlist`` key in a copy of
signoff/madcap.toml (build/c1six/madcap_six.toml). The edited extraction
keeps the wiring of the seven-unit strap on N, which in the extraction of
the patched layout is 0.55 fF lower to vss and 0.16 fF lower to the
shield. All commands were given from the worktree root::

    signoff sim signoff/madcap.toml swing --corner typical -j 1 --samples 0 --out build/runs/base_swing_typical
    signoff sim signoff/madcap.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/base_swing_slow_cold
    signoff sim signoff/madcap.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/base_swing_fast_hot
    signoff sim signoff/madcap.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/base_pixel_read
    signoff sim build/c1six/madcap_six.toml swing --corner typical -j 1 --samples 0 --out build/runs/rm3_swing_typical
    signoff sim build/c1six/madcap_six.toml swing --corner slow_cold -j 1 --samples 0 --out build/runs/rm3_swing_slow_cold
    signoff sim build/c1six/madcap_six.toml swing --corner fast_hot -j 1 --samples 0 --out build/runs/rm3_swing_fast_hot
    signoff sim build/c1six/madcap_six.toml pixel_read --corner typical,slow_cold,fast_hot -j 1 --samples 0 --out build/runs/rm3_pixel_read

The mismatch rows of pixel_read were left out (``--samples 0``). The
column, margin, window and stability benches were not run, and neither
was the pixel's own configuration, whose closed_loop_gain row the lower
gain will miss.

Result: the row is missed at slow_cold and fast_hot. The swing at
slow_cold stays above the 650 mV aim, and the replica's spread over the
corners falls with the swing, from 103.2 to 90.7 mV. The figures are given
in the following table.

=====================================  =========  =========  ===========
Figure                                 Baseline   Attempt    Limit
=====================================  =========  =========  ===========
Replica from midway, typical           -3.3 mV    -3.2 mV    +-40 mV
Replica from midway, slow_cold         -51.1 mV   -45.8 mV   +-40 mV
Replica from midway, fast_hot          +52.1 mV   +44.9 mV   +-40 mV
Swing, column, typical                 792.1 mV   710.0 mV   600 mV min
Swing, column, slow_cold               733.7 mV   652.6 mV   600 mV min
Swing, column, fast_hot                836.4 mV   756.6 mV   600 mV min
Ridge M2 headroom, fast_hot            0.122 V    0.152 V    0.1 V min
Valley M4 headroom, slow_cold          0.120 V    0.178 V    0.1 V min
Swing with 9 fF plate load, slow_cold  566.9 mV   501.8 mV   350 mV min
Gain in pixel_read, typical            6.22       5.54
=====================================  =========  =========  ===========

The 600 mV swing row is the specification's stretch row, and 650 mV at
slow_cold is the level aimed at. vr was left at 0.598 VDD, so the two
headroom rows, equal in the baseline, now differ by 26 mV. The spread
stays at about 14 % of the slow_cold swing, as in the baseline, so a
spread of 80 mV, the most that +-40 mV allows even when centred, would
leave about 575 mV of swing at slow_cold. Taking the gain low enough to
meet the row therefore also takes the swing below the stretch row.
