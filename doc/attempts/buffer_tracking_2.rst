Buffer tracking, attempt 2
==========================

Change: the output switches moved into a switched well of their own, and
the OTA drawn as 1/1 input fingers and 5/1 mirror fingers (design notes,
sections 21 and 22), with the schematic made to match.

Runs: window bench on the schematic (commit becf86f) and on the extracted
pixel (CI run of commit 825e01c).

Result: 2.5 to 3.1 mV on the schematic, loop gain 84 to 110; 2.6 to 2.8 mV
on the extracted pixel, loop gain 80 to 95, worst at slow_cold.
