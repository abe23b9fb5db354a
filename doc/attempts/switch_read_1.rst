Read switch, attempt 1
======================

Change: none beyond the first sizing, an NMOS of 2/0.15 and a PMOS of
6/0.15 from O to the column line.

Run: switches bench on the schematic, first landing of the column (commit
020a6a5); the same switch drawn as fingers in the CI run of commit 825e01c.

Result: 416 kOhm near 0.86 V at slow_cold on the schematic and 366 kOhm
with the drawn fingers, against 100 kOhm. The column line still settles in
the amplify phase and reads with no error at every corner.
