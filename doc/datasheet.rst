=======================================================
MADCAP capacitive fingerprint read-out column on SKY130
=======================================================

1. Description
==============

MADCAP reads one column of a capacitive fingerprint sensor. Sixteen pixels
and a replica pixel share a column line, a column bias, a 6-bit threshold
DAC and a comparator, and a controller in SystemVerilog sequences the rows
and trims the threshold at power-up. It runs from 1.62 to 1.98 V over -40
to 105 C on the sky130A PDK, with nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po devices and kit standard cells at the digital edges.

Each pixel senses the finger by charge sharing. Its plate P is precharged
to vpre and then shared with a capacitor C_X held at vx, which leaves P at

    V_share = V_x + (V_pre - V_x) C_P / (C_P + C_X)

with C_P the finger's capacitance (43 fF for a ridge, 0.1 fF for a valley)
plus the plate capacitance C_g that the shield does not cancel. During
precharge and share the pixel's five-transistor OTA runs as a unity-gain
buffer and drives the shield beneath the plate, so the plate-to-shield
capacitance (about 120 fF in the extracted pixel) carries no charge. Its
feedback short opens first and samples P on the summing node N, and half a
clock later P leaves the sharing capacitor. The OTA is then switched into a
capacitive amplifier of gain G = 1 + (C1 + C_N)/C2 (8 by the seven C1 units
and one C2 unit, less the loop's loss at the output ends, see section 6)
while P returns to vr, and its output

    O = V_share + V_os + G (V_r - V_share)

is switched onto the column line, where a valley reads above a ridge by the
swing of section 5. The comparator decides against the DAC level VDD (0.25 + k/126) and
gives bit = 1 for a ridge. The technique follows the charge-sharing pixel
with parasitic cancellation of Nam, Jung and Lee, "Design and
Implementation of 160x192 pixel array capacitive type fingerprint sensor"
(section 2).

::

    clk, rst_n --> column_ctrl (SystemVerilog) --> pre share amp fb strobe sel_rep row_en code[5:0]
                        ^ bit                          | kit line drivers
    sel[15:0] --> kit gates (AND row_en) --> pixel 0..15 --+
                                             replica ------+-- col --> comparator --> bit
                       park to vpre while no select is high -+            ^ vth
    iref --> column_bias --> vbn vcn vpre vx vr vbp
                                              dac (126-unit res_high_po string)

The blocks are given in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - pixel
     - 40 um met5 plate over a met4 shield inside a grounded via wall, 50.8
       um pitch (500 dpi). OTA with a 2/1 NMOS input pair, a 20/1 PMOS
       mirror, a cascoded tail switched by the row select. C_X, C2 and seven
       C1 units of 2 x 2 um MIM. Precharge, share, restore, X-reset,
       feedback-short, shield, read and idle park switches, the read
       switch's PMOS in a well tied to O while the pixel is selected.
   * - replica
     - The pixel with a 2.555 x 2.555 um MIM in place of the finger, placed
       midway between the ridge and valley levels at typical.
   * - column_bias
     - Cascoded NMOS mirror from the 1 uA bench current to the selected
       pixel's tail and the comparator. vpre, vx and vr are taps of one
       res_high_po string (0.700, 0.382 and 0.600 VDD).
   * - dac
     - 126-unit res_high_po string, 31.5 units at each end, and a six-level
       transmission-gate tree.
   * - comparator
     - Resistively loaded NMOS preamplifier, StrongARM latch and NAND SR
       latch.
   * - column_ctrl
     - Row sequencer and 6-bit successive-approximation trim, placed and
       routed on sky130_fd_sc_hd.

2. Ports
========

The ports of the top level (cells/madcap.spice) are given in the following
table. Buses are spelled name0 to name15 in SPICE.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - bias current, 1 uA into the pin
   * - plate0 to plate15
     - analog
     - sense plates; the finger is a capacitor from the plate to ground
   * - sel0 to sel15
     - input
     - row selects, one high at a time, changed only while row_start is
       high
   * - clk
     - input
     - 8 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; its release starts the trim
   * - bit
     - output
     - comparator decision of the previous row, 1 for a ridge; sampled
       while row_start is high
   * - trim_done
     - output
     - high once the trim has held its code
   * - row_start
     - output
     - high for the boundary clock of every row

3. Timing
=========

A row is 16 clocks of the 8 MHz clock. The phase lines move on the clock
edges given in the following table, so that neighbouring phase edges are
at least 62.5 ns apart. fb is high while the pixel's feedback short and
shield drive are closed.

.. list-table::
   :header-rows: 1

   * - Line
     - Rises
     - Falls
   * - fb
     - rising edge of clock 0, with row_start
     - rising edge of clock 9 (N sampled)
   * - pre
     - falling edge in clock 1
     - rising edge of clock 3
   * - share
     - falling edge in clock 3
     - falling edge in clock 9
   * - amp
     - rising edge of clock 10
     - falling edge in clock 15
   * - strobe
     - rising edge of clock 15
     - rising edge of the next clock 0

Selects change and bit is sampled in clock 0, while row_start is high. fb
is already high then, so a newly selected pixel starts its row with the
short closed. A selected pixel's line follows its controller line through
the row gate cells, and an idle pixel keeps pre and fb high. While share
is high, an idle pixel's park switch holds its O, N and shield at vpre, so
that every read starts from the same state whatever the pixel last read.
The park acts in share, after the new row's precharge, so the charge it
takes from vpre cannot reach the pixel being read. While no select is
high, the replica's included, a switch holds the column line at vpre.

After rst_n rises, the controller leaves reset on the second rising edge,
waits 16 clocks for the bias, and makes six replica reads, one row each,
keeping each trial bit where the replica reads above the DAC level.
trim_done rises on the 114th rising edge, which is also the first boundary
of a pixel row, and row_en follows on the falling edge half a clock later.
The code is held until the next reset. A row read from precharge to the
latched bit takes 1.69 us at slow_cold (column bench, CI run of commit
434edd1, extracted pixel and comparator), against the specification's 5 us.

4. Operating conditions
=======================

The conditions and the sign-off corners are given in the following table.
Every figure of section 5 is taken at these three corners.

.. list-table::
   :header-rows: 1

   * - Condition
     - typical
     - slow_cold
     - fast_hot
   * - Process (MOS, resistors and capacitors)
     - tt, nominal
     - ss, high
     - ff, low
   * - Supply
     - 1.8 V
     - 1.62 V
     - 1.98 V
   * - Temperature
     - 27 C
     - -40 C
     - 105 C
   * - Bias current
     - 1 uA
     - 1 uA
     - 1 uA
   * - Clock
     - 8 MHz
     - 8 MHz
     - 8 MHz

5. Characteristics
==================

Every row of the specification (binding and stretch) and every row of the
project's own is given at each corner. A sampled row lists the worst of its
20 fixed-seed mismatch samples, and the spread rows give the sigma of the
output levels before trim. The source column says whether a figure comes
from the extracted layout (the pixel and the comparator drawn, extracted
with their capacitances and simulated in place) or from schematics. The
sign-off marks the column's figures as schematic because the bias, DAC,
line drivers and controller bridges stay schematic, although the pixel and
the comparator in them are their extracted layouts. The model row compares
the model with the transistor column at the same corner.

.. include:: figures_table.rst

The figures that miss their rows are listed in signoff/pending. Two have
three recorded attempts each (doc/attempts) that show them out of reach
with this OTA and a MIM-loaded replica at the stretch swing: the buffer's
tracking error (3.2 to 3.7 mV against 1 mV, set by the OTA's loop gain of
44 to 74) and the replica's distance from midway (-47.0 and +48.0 mV at
slow_cold and fast_hot against +-40 mV, because its MIM load follows the
capacitance corner with C_X while a finger does not). The valley spread
(11.1 to 11.6 mV) and, at fast_hot, the replica spread (10.2 mV) miss their
10 mV on a new draw of the mismatch samples, which the added park devices
changed; on that draw the column with its park switches held off spreads
the same (design notes, section 41), and no attempt is recorded yet. All
four are own rows from the plan's budgets, not rows of the specification.
The stretch swing of 600 mV is met at every corner, and every level of the
second frame lies within 2.9 mV of the first (repeat_read).

5.1 Levels on the column line
-----------------------------

The ridge, valley, ridge, valley and replica rows of the swing bench at the
three corners are shown below, with the level at each strobe marked.

.. image:: column_levels.png

5.2 Trim
--------

The trim search and the 16-pixel pattern of the column bench at typical,
read in two frames, are shown below. The DAC threshold steps through six
decisions against the replica and then holds its code while the pattern is
read.

.. image:: trim_search.png

The trim margin of each of the 20 mismatch samples at each corner (margin
bench, short column with the extracted pixel and comparator) is shown
below against the specification's 100 mV.

.. image:: trim_margin.png

6. Column model
===============

model/column_model.sv is a timed real-number model of the column in
SystemVerilog, run in Icarus with the controller driving it. It holds the
share level and the amplified level of section 1 for each pixel and the
replica, the settling of precharge, share and amplify with their own time
constants, the DAC level VDD (0.25 + k/126) with its error interpolated
between five measured codes, the comparator with its offset and delay, and
the bias start-up, before which the references read zero.

The model bench (benches/model.tcl) makes its parameters at each corner
from block runs of its own: four pixels with fingers of 0.1, 15, 30 and 43
fF and a replica, each driven by the column's own line drivers and gate
cells, give V_pre, V_x, V_r, a least-squares fit of C_X and C_g to the
share levels, a fit of G and V_os to the amplified levels, and the time
constants from the valley pixel's waveforms. A staircase across the DAC
level gives the comparator's offset and delay. A supply ramp gives the
bias start, and five DAC instances give the DAC errors. The bench never
uses the swing that the model is compared with. The bench then reads the
swing bench's pattern through the model and through the transistor column,
which reads pixels 0 to 3 once more in a second frame, and holds the
model's swing to the worse of the two frames' transistor swings. In the CI
run of commit 434edd1 the model gave 792, 714 and 859 mV at typical,
slow_cold and fast_hot against 764, 707 and 808 mV in the first frame and
773, 709 and 816 mV in the second, 6.3 % apart at most. The parameters are
given in the following table.

.. include:: model_table.rst

C_X and C_g are the values that reproduce the four share levels, not
capacitances measured on their own, and they read above the drawn ones (C_X
is one 2 x 2 um MIM unit with its switch junctions). V_os holds every
offset of the amplify phase that does not scale with the step, and it is
largest at fast_hot.

6.1 Array image
---------------

The model reads a synthetic 160 x 192 fingerprint (scripts/fingerprint.py,
a loop pattern with a ridge period of about nine pixels) through 30,720
column reads, one trim and then the pixels 16 rows a column load, with a
fixed-seed output offset of 7 mV sigma a pixel, the spread measured before
trim (``make array``). The pattern and the images read at typical,
slow_cold and fast_hot are shown below, left to right.

.. image:: array_image.png

The pixel errors against the pattern at each corner are given in the
following table (``make array`` on the parameters of the CI run of
commit 119448e, before the second revision; it was not rerun on this
revision).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - Pixel errors of 30,720
   * - typical
     - 48
     - 0
   * - slow_cold
     - 50
     - 0
   * - fast_hot
     - 44
     - 0


7. Trim logic
=============

column_ctrl is checked by a self-checking testbench around the column
model (benches/logic_bench.sv): reset values, 54 trims with the replica
placed at both ends of the DAC range, on and either side of code
boundaries and between codes, each against a reference search from the
model's own DAC levels and comparator offset, pattern reads and their
complement, the row and phase timing of section 3 in both halves of every
clock, and a reset in the share phase of a read row with a pixel selected.
A reset test in Icarus (benches/logic_reset.sv) releases rst_n at six
phases of the clock and asserts it again in six states, and counts every
output bit that is x or z.

The controller is placed and routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd (flow/run.tcl), repaired and timed at the slow
(ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners, which
are the kit's nearest to the sign-off corners, with a 5 % derate. The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 7.85 ns
     - 9.19 ns
   * - Worst hold slack
     - 0.172 ns
     - 0.113 ns
   * - Power, the flow's report at its default activity (estimate)
     - 19.5 uW
     - 32.7 uW

The routed block has no DRC violation from the router, in an 80 x 80 um
die. The clock is 8 MHz, and every output must settle
within 10 ns of the edge that launches it, because neighbouring phases are
only 62.5 ns apart at the analog switches. comp_bit is given half a clock
after the strobe. The figures come from the CI run of commit 434edd1 in a clean clone (flow
bench and the flow's own reports in build/flow).

8. Layout
=========

The pixel and the comparator are drawn by Magic Tcl scripts from the
kit's device generators, and each signs off alone with zero DRC errors,
an LVS match and one row of its own (signoff/pixel.toml,
signoff/comparator.toml). The cells are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Layout
   * - pixel
     - 50.8 x 50.8 um
     - 40 um met5 plate, met4 shield, grounded via wall from met1 to met5;
       input pair A B B A and mirror A A B B B B A A with dummies; seven C1
       units and C2 in one column beside the plate, C2 in the middle, C_X
       in the top strip; read-switch PMOS in a well of their own; idle
       park PMOS in row D in an n-well on vdd
   * - comparator
     - 71.6 x 25.3 um
     - preamplifier pair common-centroid with interleaved loads and
       dummies, StrongARM symmetric, SR latch beside it

.. image:: pixel_layout.png

.. image:: comparator_layout.png

9. Planted faults
=================

Four slips that a designer could make are planted as patches on a copy
of the project by the sign-off run, and each must fail a check that passes
without it. They are given in the following table, with the figures of
the CI run of commit 434edd1 in a clean clone, where every one was caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - c1_unit_missing (pixel configuration)
     - one of the seven C1 units left out of the pixel, in the schematic
       and the layout alike, so LVS still matches; G - 1 falls by about a
       seventh and moves the model's gain parameter and the swing
     - closed_loop_gain, 5.53 to 5.56 over the corners against its floor
       of 5.9
   * - dac_end_short (column configuration)
     - the bottom end of the DAC string drawn as 31 units instead of 31.5
     - dac_code0, -4.84 to -5.86 mV against +-1 mV
   * - outb_via_missing (comparator configuration)
     - the via2 of the StrongARM's out_b riser left out, so four gates float
     - LVS: 20 nets in the layout against 19 in the schematic
   * - trial_bit_wrong_sense (column configuration)
     - the trim keeps the trial bit on the wrong comparator sense
     - logic_bench, 13,678 failed checks

10. Estimates
=============

The read noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model bench runs
``.noise`` on the pixel in gain mode with the column line's load, from 10
Hz to 1 GHz, with the bias resistors on N standing in for the charge that
the feedback short leaves there, and adds the charge sampled on P and X at
the ends of precharge and share, taken as 2 kT / (C_P + C_X) at P for a
valley and multiplied by G. The comparator's own noise is not included.
The results are given in the following table (model bench, the CI run of
commit 434edd1 in a clean clone).

.. list-table::
   :header-rows: 1

   * - Estimate
     - typical
     - slow_cold
     - fast_hot
   * - Gain-mode noise on the line, .noise
     - 1.38 mV
     - 1.28 mV
     - 1.52 mV
   * - Read noise on the line, rms
     - 3.4 mV
     - 3.0 mV
     - 3.9 mV

The largest estimate, 3.9 mV at fast_hot, is under 2 % of the smallest
trim margin, 281.7 mV at slow_cold.

The time of the longest runs in the same CI run, which loaded all 8 cores,
is given in the following table in seconds of ngspice analysis time
(elapsed time of each single-threaded run). These are measurements of one
machine under load and serve as estimates for another; the README gives
the machine-independent counts.

.. list-table::
   :header-rows: 1

   * - Run
     - typical
     - slow_cold
     - fast_hot
   * - column deck, two frames
     - 2318
     - 2440
     - 2296
   * - margin sample, two frames, mean (largest) of 20
     - 432 (490)
     - 484 (527)
     - 447 (534)
   * - reset_read
     - 399
     - 357
     - 417
   * - swing, two frames
     - 477
     - 483
     - 459

The whole of ``.ci/run`` took 85.3 minutes on 8 cores and 656
CPU-minutes.

11. Limitations
===============

The sign-off leaves out the following, and none of it is claimed here.

- Antenna rules and metal density are not checked on the drawn cells.
- The extraction takes capacitance only, with no wire resistance, and its
  wiring capacitance is nominal at every corner while the MIMs follow
  their corner.
- The cells have no LEF or other abstract view.
- Only the pixel and the comparator are drawn. The column bias, the DAC,
  the line drivers, the row gate cells with their park NANDs, the column
  line park and the column as one cell are schematics with estimated wire
  loads, and the trim logic is placed and routed on its own, not with the
  column.
- The controller runs as RTL through d_cosim in the column benches, so
  the column's supply current leaves out its logic (section 7 gives the
  flow's estimate).
- Noise is an estimate (section 10), and the mismatch rows rest on 20
  fixed-seed samples a corner.
