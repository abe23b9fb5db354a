=============
Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second time later by reading alone. Each
failing case they showed is listed in the following table with its
severity, the fix, and the testbench or run that covers it. Results are from
schematic runs of ``signoff sim signoff/madcap.toml BENCH`` at the corners
named; "open" means the run is not made yet and the case stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - A 64-unit string with quarter-length ends spans 0.167 to 0.833 VDD.
     - minor
     - 126 equal units, 31.5 at each end, code k gives VDD (0.25 + k/126).
     - dac_dc rows dac_code0/1/62/63 at every corner: error at most
       0.059 mV against 1 mV.
   * - DR2
     - A vpre that follows the input stage moves the output centre by about
       3 V per volt and clips ridge and replica at fast_hot.
     - blocking
     - vpre, vx and vr are taps of one ratiometric string (0.68, 0.42 and
       0.61 VDD).
     - window rows window_floor, window_ceiling (52 and 82 mV spare at
       slow_cold) and window_floor_fast_low_supply (164 mV at ff, 1.62 V,
       105 C). Swing bench levels at every corner.
   * - DR3
     - The OTA output floor is V_r - V_GS2 + V_dsat2, 0.11 V above the
       plan's figure.
     - costs margin
     - Every level kept at least 100 mV inside floor and ceiling.
     - pixel_read rows ridge_m2_headroom (0.152 V at fast_hot) and
       valley_m4_headroom (0.140 V at slow_cold).
   * - DR4
     - Transmission gates conduct poorly near mid-supply at slow_cold.
     - blocking
     - Each switch sized from its own node range. The PMOS halves inside
       the plate loop sit in a well tied to the shield.
     - switches rows at slow_cold: all met except the read switch,
       416 kOhm against 100 kOhm (listed). Valley, ridge, valley sequence
       at slow_cold: open.
   * - DR5
     - A six-level tree with minimum gates settles in up to 500 ns at
       slow_cold.
     - blocking
     - One replica read per decision, tree gates within 250 kOhm.
     - dac_settle rows: 391 ns worst at slow_cold against 875 ns.
   * - DR6
     - At cap-high a valley sized for the full window ends on the floor.
     - costs margin
     - Window budgeted with 30 mV spare at each edge.
     - valley_floor_in_read: 55.5 mV at slow_cold. Tracking within 1 mV:
       missed, 2.4 to 3.0 mV (listed).
   * - DR7
     - The shield switch inside the positive C_ps loop settles slowly and
       can give a right-half-plane pole.
     - costs margin
     - Shield switch within 150 kOhm at slow_cold, sized with the short.
     - stability share configuration: 90.7 to 102.6 degrees. Valley P
       against a 10 us share: open.
   * - DR8
     - The precharge switch adds a pole-zero pair to the buffer loop.
     - blocking
     - Precharge switch within 20 kOhm (18.8 kOhm at slow_cold).
     - stability precharge configuration: 77.3 degrees worst.
   * - DR9
     - The swing budget was 25 % high.
     - costs margin
     - 40 um plate, C1/C2 = 6 from one MIM unit, losses counted.
     - swing row: 664 mV worst (slow_cold). Gain check and the 20 fF, cap-high
       run: open.
   * - DR10
     - A reset during row 5 with sel5 high retrims with two pixels on the
       column.
     - costs margin
     - Selects gated by row_en, low through reset and trim.
     - ctrl row reset_during_read met at every corner; Icarus testbench
       case passes. Case on the transistor column: open.
   * - DR11
     - The margin row on the column deck costs about 300 CPU-minutes.
     - misses the CI aim
     - A short margin deck (trim and two reads).
     - One margin sample: 396 s at typical against 90 s (listed). Whole CI
       run: not timed yet.
   * - R2.1
     - Selects must change at a row boundary that no port shows.
     - costs reads
     - row_start output, high for the boundary clock of every row.
     - ctrl bench row period 2000 ns; column bench samples bit and changes
       selects in that clock, 0 pixel errors at typical.
   * - R2.2
     - A margin measured to the DAC output hides the comparator offset.
     - hides a failing sample
     - The threshold is taken where the sample's own comparator toggles at
       the held code, bracketed by the trim between the replica level less
       one LSB and the replica level, each side at its worst end.
     - margin bench: 353 mV at typical (nominal sample); mismatch samples
       in CI.
