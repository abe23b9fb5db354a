Buffer tracking, attempt 1
==========================

Change: the OTA's input pair and mirror lengthened from 0.5 to 1 um (design
notes, section 8), which raised the open-loop gain from about 66 to 90 to
130.

Run: window bench on the schematic pixel, first landing of the column
(commit 020a6a5).

Result: tracking error from vpre to the valley level 2.4 mV at typical and
3.0 mV at slow_cold, against 1 mV.
