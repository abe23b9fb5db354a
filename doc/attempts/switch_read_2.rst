Read switch, attempt 2
======================

Change: both halves of the read switch at three times the width (design
notes, section 19).

Run: switches bench on the schematic pixel at slow_cold.

Result: 117 kOhm near 0.86 V at slow_cold, against 100 kOhm.
