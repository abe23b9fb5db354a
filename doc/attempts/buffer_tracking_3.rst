Buffer tracking, attempt 3
==========================

Change: the OTA's devices lengthened in place in the extracted pixel's
netlist, keeping the drawn parasitics: input pair 1/2 and 1/4, mirror 10/2
and 20/4 (design notes, section 30).

Run: the window bench's slow_cold deck of the sign-off run of commit
3922bd1, rerun with ngspice outside the sign-off on the changed netlist.

Result: best 1.43 mV at a loop gain of 171 (pair 1/4, mirror 20/4), with
the ceiling gap down from 108 to 63 mV and the floor gap from 57 to 51 mV.
The error falls more slowly than the loop gain rises. A cascoded load or
tail would take about 150 mV of a window whose floor gap is 57 mV at
slow_cold, so the row is out of reach with this OTA.
