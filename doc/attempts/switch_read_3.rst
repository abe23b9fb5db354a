Read switch, attempt 3
======================

Change: both halves at four times the width, 8/0.15 and 24/0.15 (design
notes, section 19).

Runs: switches bench at slow_cold, and swing and margin benches at
fast_hot, on the schematic pixel.

Result: 79 kOhm at slow_cold, but at fast_hot the fifteen idle pixels' off
switches leaked enough to pull the column line: the swing read 408 mV, the
replica sat 155 mV from midway, and the nominal margin sample made a read
error. The gate drive of nfet_01v8 and pfet_01v8 at 1.62 V leaves no width
that meets both, so the row is out of reach, and the first sizing was kept.
