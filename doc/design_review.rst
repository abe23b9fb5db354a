=============
Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second time later by reading alone. A
review of the landed column's waveforms added one more case (R3). Each
failing case is listed in the following table with its severity, the fix,
and the testbench or run that covers it. Unless a figure says otherwise, it
comes from the CI run of ``signoff run signoff/madcap.toml`` on commit
825e01c in a clean clone, which simulates the extracted pixel and
comparator in the column, at the corners named; a figure of a later run
names its commit. "Listed" means that the row stands in signoff/pending
with its figure.

1. Cases
========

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
     - window rows window_floor and window_ceiling (57 and 108 mV spare at
       slow_cold) and window_floor_fast_low_supply (174 mV at ff, 1.62 V,
       105 C). Swing bench levels at every corner.
   * - DR3
     - The OTA output floor is V_r - V_GS2 + V_dsat2, 0.11 V above the
       plan's figure.
     - costs margin
     - Every level kept at least 100 mV inside floor and ceiling.
     - pixel_read rows ridge_m2_headroom (0.154 V at fast_hot) and
       valley_m4_headroom (0.303 V at slow_cold). V_dsat is read from kit
       copies of M2 and M4 held at their devices' terminal voltages, so the
       rows also run on an extracted pixel.
   * - DR4
     - Transmission gates conduct poorly near mid-supply at slow_cold.
     - blocking
     - Each switch sized from its own node range. The PMOS halves inside
       the plate loop sit in wells that follow the plate loop.
     - switches rows at slow_cold: all met except the read switch,
       366 kOhm against 100 kOhm (listed). Four times its width met the
       budget but leaked enough at fast_hot to cause a read error (design
       notes, read switch against leakage). The column reads with no error
       at all three corners.
   * - DR5
     - A six-level tree with minimum gates settles in up to 500 ns at
       slow_cold.
     - blocking
     - One replica read per decision, tree gates within 250 kOhm.
     - dac_settle rows: 394 ns worst at slow_cold against 875 ns.
   * - DR6
     - At cap-high a valley sized for the full window ends on the floor.
     - costs margin
     - Window budgeted with 30 mV spare at each edge.
     - valley_floor_in_read: 58 mV at slow_cold. Tracking within 1 mV:
       missed, 2.6 to 2.8 mV (listed).
   * - DR7
     - The shield switch inside the positive C_ps loop settles slowly and
       can give a right-half-plane pole.
     - costs margin
     - Shield switch within 150 kOhm at slow_cold, sized with the short.
       The share switch, which sets most of the residual, is doubled.
     - share_settling at slow_cold, valley P at the end of share against a
       10 us share: 0.72 mV against 1 mV (1.057 mV with the first share
       switch). At 105 C the figure is about 4 mV of leakage drift over
       the long share.
       Stability in the share configuration: no right-half-plane pole,
       phase margin above 90 degrees.
   * - DR8
     - The precharge switch adds a pole-zero pair to the buffer loop.
     - blocking
     - Precharge switch within 20 kOhm (18.8 kOhm at slow_cold).
     - buffer_phase_margin: 78.1 degrees worst, slow_cold.
   * - DR9
     - The swing budget was 25 % high.
     - costs margin
     - 40 um plate, C1/C2 = 6 from one MIM unit, losses counted.
     - swing row: 497 mV worst (slow_cold). The output difference is
       G - 1 times the share-level difference, because O starts each
       amplify phase at the share level: closed_loop_gain (pixel
       configuration, CI run of 119448e) reads 5.6 to 6.0 against C1/C2 =
       6, and the model bench's fit gives G = 6.45 to 6.97, the loss from a loop gain near
       90 against a feedback factor near 0.12 and M2's capacitance on N.
       swing_plate_load, with 9 fF more on the plate at slow_cold (MIMs
       high): 400 mV against 350 mV.
   * - DR10
     - A reset during row 5 with sel5 high retrims with two pixels on the
       column.
     - costs margin
     - Selects gated by row_en, low through reset and trim.
     - ctrl row reset_during_read met at every corner. reset_in_read_column
       on the transistor short column, reset in the share phase of the
       valley row with its select held high: at every corner the held
       pixel never joined the replica, row_en stayed low through the
       retrim, trim_done came back on time, both rows read right, and the
       retrim held the first trim's code (51, 55 and 46). The plan asks
       for the same code; an earlier run at typical gave 50 and 51 with
       the replica 0.7 mV apart, a code boundary within a millivolt, so
       the row holds the code within one step. The fault it guards
       against moves the threshold by about ten steps.
       logic_bench, on the column model: a reset in the share phase of a
       read row with pixel 5 selected puts every output at its reset value
       at once, leaves no pixel selected, and the retrim holds the same
       code.
   * - DR11
     - The margin row on the column deck costs about 300 CPU-minutes.
     - misses the CI aim
     - A short margin deck: the replica, one ridge and one valley pixel,
       the other pixels as their read-switch junctions and line loads.
     - One margin sample: 62 to 68 s of CPU alone, 78 to 81 s on average
       and 99 s at most inside the loaded CI run of 9e06fc8. That whole CI
       run, with the model bench, the logic benches, the flow and the four
       planted faults: 22.0 minutes on 8 cores, 165 CPU-minutes (README,
       section 1).
   * - R2.1
     - Selects must change at a row boundary that no port shows.
     - costs reads
     - row_start output, high for the boundary clock of every row.
     - ctrl bench row period 2000 ns; column bench samples bit and changes
       selects in that clock, 0 pixel errors at every corner.
   * - R2.2
     - A margin measured to the DAC output hides the comparator offset.
     - hides a failing sample
     - The threshold is taken where the sample's own comparator toggles at
       the held code, bracketed by the trim between the replica level less
       one LSB and the replica level, each side at its worst end. A wrong
       bit forces the margin to zero or below.
     - trim_margin over 20 samples at each corner: 209 mV worst
       (slow_cold); trim_code_room 7 codes worst (slow_cold).
   * - R3
     - In amplify the shield floats while a valley drives O about 0.5 V
       above it, so the p+ drains on O of the short and shield PMOS, whose
       wells were tied to the shield, were forward-biased; in silicon that
       junction is also a vertical PNP emitter, which the models omit.
     - reliability, costs margin at ss and 105 C
     - The two switches sit in a well of their own, held at the shield
       while amp is low and pulled to vdd while it is high. The well's step
       moved every level by -49 mV, which the vr tap (0.606 to 0.610 VDD)
       took back.
     - junction_forward_bias, the largest forward bias of any p+ or n+
       junction in the pixel over its row: 0.11 V worst (slow_cold) against
       0.3 V; before the fix about 0.48 V at typical.

1.1 Second revision
-------------------

A review of the landed column (commit ce5ce3a) found the cases S1 to S5,
and the plan of the second revision was reviewed in turn (R2-1 to R2-6).
They are listed in the following table. Unless a figure says otherwise it
comes from ``signoff run signoff/madcap.toml`` in the CI run of commit 2e297d8
in a clean clone (the same figures as on commit 00362f0), which
simulates the extracted pixel and comparator, and the pixel rows from
``signoff run signoff/pixel.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - S1
     - The stretch swing (600 mV) was missed at every corner, 496.9 mV at
       slow_cold.
     - stretch row
     - Reference taps widened to 0.700, 0.600 and 0.382 VDD, a seventh C1
       unit, and vr set on the column's own levels (S4, R2-2).
     - swing_stretch met at every corner: 707 mV at slow_cold (57 mV over
       the 650 mV aim), 765 and 809 mV at typical and fast_hot. read with 0
       errors at every corner, trim_margin 292 mV and trim_code_room 16
       codes worst of 60 samples.
   * - S2
     - The share switch's turn-off charge landed on P while N still
       followed it through the O-N short, moving the output centre from
       0.68 VDD at slow_cold to 0.58 VDD at fast_hot.
     - costs margin
     - The short and the shield switch moved to a line of their own (fb),
       which opens on the rising edge of clock 9, half a clock before share
       falls. fb closes on the edge that starts the next row, before a
       select can move, and amp falls half a clock after the strobe
       (design notes, section 33).
     - logic_bench (0 of 211,012 checks failed) and ctrl_tb check the new
       edges and their spacing; ctrl (fb width 1125 ns). The centre now
       moves from 0.63 to 0.56 VDD, the rest being C_X's capacitance
       corner, which a finger does not follow.
   * - S3
     - The drawn gain rested on 8.97 fF of wiring from N to vss.
     - costs margin
     - Seven C1 units; the vss roof and guard over N removed (5.88 fF left,
       listed as pixel_n_wiring, design notes, section 31); C_N printed
       beside the gain.
     - pixel_gain: closed_loop_gain 6.27 to 6.32 in a 5.9 to 6.6 band that
       one unit more or less leaves (5.53 to 5.56 with the planted fault);
       cn_ff printed.
   * - S4
     - pixel_read and window drove the switch gates from bench sources and
       loaded col with estimates, 40 to 103 mV from the column's levels.
     - costs margin
     - Both benches drive the pixels through the column core's line
       drivers, gate cells and comparator (column_pair), with V_dsat read
       from single drawn fingers. Stability also at the ridge and valley
       output levels. The comparator bench's inn is fed through 366 kOhm.
       A switch parks the column line at vpre while no select is high.
     - ridge_m2_headroom 0.113 V (fast_hot), valley_m4_headroom 0.159 V
       (slow_cold), gain_phase_margin 94.5 deg worst of three levels,
       read 0 errors.
   * - S5
     - buffer_tracking and switch_read had no three valid recorded
       attempts.
     - records
     - Three attempts each, as patches with their runs (doc/attempts).
       The read switch's first attempt, a well of its own, met the row and
       was adopted (design notes, section 32).
     - switch_read 76.6 kOhm at slow_cold. buffer_tracking 3.15 to
       3.66 mV, out of reach with its attempts, listed.
   * - R2-1
     - The replica's spread over the capacitance corners grows with the
       swing beyond +-40 mV.
     - own row
     - The stretch row first. MIM resized (2.555 um) to centre the
       spread; three recorded attempts (doc/attempts, replica midway).
     - replica_midway -50.8 and +47.4 mV at slow_cold and fast_hot,
       listed. At the crossings with the MIMs high and low (pixel_read,
       ``signoff sim`` on the crossings configuration) -70 and +36 mV.
       trim_margin 292 mV worst.
   * - R2-2
     - vr equalised on a bench with ideal gate drive misplaces the
       column's headroom.
     - costs margin
     - vr set on the column-driven pixel_read, so the ridge's M2 headroom
       at fast_hot equals the valley's M4 headroom at ff, 1.98 V, 105 C
       with the MIMs high, the worst crossing.
     - ridge_m2_headroom 0.113 V at fast_hot; valley_m4_headroom 0.159 V
       at slow_cold and 0.116 V at that crossing.
   * - R2-3
     - The capacitor column cannot move under the shield without loading
       N.
     - layout
     - The column stays beside the plate's west edge.
     - pixel.toml SIGNOFF PASS on the redrawn cell; plate 120.4 fF to the
       shield, shield 27.8 fF and plate 10.0 fF to vss, N 5.88 fF to vss
       (``signoff extract``).
   * - R2-4
     - A margin deck on the full extracted column would cost more than all
       of CI.
     - CI time
     - The margin deck keeps its short column.
     - CPU time of the column deck and of a margin sample in the CI run
       named in the README.
   * - R2-5
     - The wider span costs window and share settling.
     - costs margin
     - vx raised from the planned 0.37 to 0.382 VDD, which also buys the
       crossing headroom of R2-2.
     - window_floor 45.6 mV, window_ceiling 71.1 mV, share_settling
       0.92 mV, all at slow_cold; swing as in S1.
   * - R2-6
     - Share falling and amp rising on one edge breaks the 62.5 ns
       spacing.
     - minor
     - fb at the rising edge of clock 9, share at its falling edge, amp at
       the rising edge of clock 10; amplify holds 5 clocks to the strobe.
     - logic_bench and ctrl_tb; dac_settle 394 ns worst (slow_cold) against
       875 ns; read 0 errors at every corner.

1.2 Repeated reads
------------------

A read of the landed column in continuous frames found one more case, given
in the following table with the figures of the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - S6
     - A pixel read again a frame later read its valley up to 264 mV low
       at typical (column bench).
     - blocks trim_margin
     - Idle O, N and shield parked at vpre in share (design notes, section
       39).
     - column, margin and model read two frames; repeat_read 2.9 mV
       (fast_hot) against 10 mV.

2. Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings of
the supply and temperature ranges that the three sign-off corners do not
reach: ss at 1.62 V and 105 C, ff at 1.62 V and -40 C, ff at 1.62 V and
105 C, sf and fs at 1.8 V and 27 C, ss at 1.62 V and -40 C with resistors
and capacitors low, and ff at 1.98 V and 105 C with them high. The runs are
``make crossings`` (``signoff sim signoff/crossings/crossings.toml``, the
extracted pixel and comparator, the nominal sample) on commit 825e01c, 63
runs in 1152 s of CPU. Every figure is in the generated document "Block
benches at corner crossings". The figures against the own rows and the
specification's rows are summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 9 9 9 9 9 9 9

   * - Row (limit)
     - bench
     - ss 1.62 V 105 C
     - ff 1.62 V -40 C
     - ff 1.62 V 105 C
     - sf
     - fs
     - ss, RC low
     - ff, RC high
   * - valley_floor_in_read (30 mV)
     - pixel_read
     - 106
     - 133
     - 165
     - 269
     - 171
     - 83
     - 297
   * - junction_forward_bias (0.3 V)
     - pixel_read
     - 0.12
     - 0.09
     - 0.09
     - 0.10
     - 0.10
     - 0.11
     - 0.12
   * - ridge_m2_headroom (0.1 V)
     - pixel_read
     - 0.29
     - 0.35
     - 0.24
     - 0.26
     - 0.34
     - 0.34
     - 0.29
   * - valley_m4_headroom (0.1 V)
     - pixel_read
     - 0.27
     - 0.38
     - 0.28
     - 0.39
     - 0.32
     - 0.43
     - 0.24
   * - window_ceiling (30 mV)
     - window
     - 287
     - 97
     - 280
     - 189
     - 357
     - 108
     - 449
   * - share_settling (1 mV)
     - window
     - **3.87**
     - 0.77
     - **3.91**
     - 0.80
     - 0.72
     - 0.73
     - **3.62**
   * - buffer / gain phase margin (55 deg)
     - stability
     - 79.1 / 94.6
     - 78.6 / 94.6
     - 79.0 / 94.9
     - 78.7 / 94.4
     - 78.6 / 94.3
     - 78.2 / 95.8
     - 79.1 / 93.8
   * - switch_read (100 kOhm)
     - switches
     - 6.9
     - 39
     - 2.4
     - 5.4
     - 3.6
     - **366**
     - 1.0
   * - bias_start (10 us)
     - bias_start
     - 1.22
     - 1.26
     - 1.25
     - 1.24
     - 1.23
     - 1.29
     - 1.38
   * - preamp_gain (8)
     - comparator
     - 10.5
     - 13.7
     - 11.2
     - 12.4
     - 12.3
     - 11.0
     - 13.1
   * - trim_margin, nominal (100 mV)
     - margin
     - 231
     - 217
     - 228
     - 245
     - 267
     - 175
     - 324
   * - trim_code_room, nominal (2)
     - margin
     - 10
     - 13
     - 13
     - 14
     - 11
     - 11
     - 12

The DAC levels were within 0.08 mV and the other switch rows within their
budgets everywhere. Buffer tracking (2.5 to 2.9 mV) missed at every
crossing as at the sign-off corners, and the read switch at the
slow-transistor, low-passive crossing as at slow_cold. Share settling,
which sign-off holds at slow_cold, reads 3.6 to 3.9 mV at 105 C: that is
junction leakage moving P over the 10 us share, not settling. An earlier
run on the schematic pixel (commit 25b839a) had left the valley's M4 with
0.083 V of headroom at ff, 1.98 V and 105 C with the MIMs high; on the
extracted pixel with the lowered vr tap it has 0.24 V there.
