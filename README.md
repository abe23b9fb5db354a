# MADCAP capacitive fingerprint read-out column

MADCAP is a read-out column for a capacitive fingerprint sensor on SKY130, supplied at 1.62 to 1.98 V over -40 to 105 C. Sixteen pixels and one replica pixel share a column line, a column bias, a 6-bit threshold DAC and a comparator. Each pixel senses the finger by charge sharing on its top-metal plate. Its own five-transistor OTA first runs as a unity-gain buffer that drives a shield plate beneath the sense plate, so the plate-to-shield capacitance carries no charge, and is then switched into a capacitive gain stage of gain 8 that widens the ridge-to-valley swing before the comparator decides. At power-up a successive-approximation search in the controller sets the DAC code against the replica pixel, whose MIM load places it midway between the ridge and valley levels. The technique follows the charge-sharing pixel with parasitic cancellation of Nam, Jung and Lee, "Design and Implementation of 160x192 pixel array capacitive type fingerprint sensor" (section 2).

```
 clk, rst_n ──► column_ctrl (SystemVerilog in ngspice through d_cosim)
                 │ pre share amp fb strobe sel_rep row_en code[5:0] ▲ bit
                 ▼ kit line drivers                                 │
 sel[15:0] ──► kit gates (AND row_en, park) ──► pixel 0..15 ─┐      │
                                                 replica ────┼ col ─► comparator ─► bit
                         park to vpre while no select is high ┘        ▲ vth
 iref ──► column_bias ── vbn vcn vpre vx vr vbp
                                          dac (126-unit res_high_po string, 0.25..0.75 VDD)
```

## 1. Results

The datasheet (doc/datasheet.rst) gives every row of the specification and every own row at each corner, with its source and run, and the model, the trim logic, the layout, the planted faults and the estimates. The main figures of the CI run of commit 434edd1 in a clean clone (`signoff run signoff/madcap.toml`) are given in the following table. The pixel and the comparator are their extracted layouts there, and the bias, DAC, line drivers and controller bridges are schematics with estimated column wiring. The column, margin and swing benches read each pixel in two frames, and each figure is the worse of the two.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Ridge-to-valley swing at the comparator input | 761 mV | 707 mV | 805 mV | at least 350 mV (stretch 600 mV) |
| 16-pixel pattern after trim, read in two frames, pixel errors | 0 | 0 | 0 | 0 |
| Level of a pixel read again a frame later against its first read, worst | 2.8 mV | 1.8 mV | 2.9 mV | at most 10 mV (own row) |
| Row read, precharge to latched bit | | 1.69 us | | at most 5 us (stretch 2 us) |
| Column supply current over a row cycle, controller logic not included (its flow estimate is in section 7 of the datasheet) | 21.6 uA | | | at most 60 uA |
| Trim margin, worst of 20 mismatch samples a corner and of two frames | | 282 mV | | at least 100 mV |
| Trimmed code from either end, worst of 60 samples | | 15 | | at least 2 codes |
| Buffer and gain-mode phase margins, worst | | 94.3 deg (gain) | 78.7 deg (buffer) | at least 55 deg |
| Model against transistors on the swing, worst of two frames | | | 6.28 % | within 10 % |
| Trim logic: bench failures, unknown outputs after reset | 0, 0 | | | 0 |
| Trim logic routed: violations, setup and hold slack (slow and fast Liberty, 5 % derate) | 0, 7.85 ns, 0.113 ns | | | 0, at least 0 |

An idle pixel's O, N and shield are parked at vpre while the share line is high, so a pixel read again a frame later reads within 3 mV of its first read. Before that switch, its second-frame valley read up to 264 mV low at typical (column bench) and the margin to the threshold fell from 377 to 125 mV (design notes, section 39).

Four own rows stand unmet in signoff/pending, which CI prints. Two have three recorded attempts each (doc/attempts): the buffer's tracking error (3.2 to 3.7 mV against 1 mV) and the replica's distance from midway (-47.0 and +48.0 mV at slow_cold and fast_hot against +-40 mV), which the wider swing costs. The valley spread (11.1 to 11.6 mV) and the replica spread at fast_hot (10.2 mV) miss their 10 mV sigma on a new draw of the 20 mismatch samples, which the added park devices changed; on that draw the column with its park switches held off spreads the same (design notes, section 41), and no attempt is recorded yet. The column reads with no error at every corner.

The clean-clone `.ci/run` of commit 434edd1 (../shared beside it, an empty HOME, nothing else running) took 85.3 minutes of wall time on 8 cores and 656 CPU-minutes in all (user and system time of the run), against the 20 minutes and 120 CPU-minutes it must keep to; its madcap.toml ended SIGNOFF FAIL on the two spread rows, which now stand in signoff/pending. The longest runs are the 60 margin samples and the three column decks, both of which now read two frames. A margin sample at typical (sample 1) makes 39,885 accepted time points and 135,567 transient iterations, and took 487 s of CPU alone on the machine and 432 to 484 s of ngspice analysis time on average a corner in the CI run. The column deck at typical makes 67,621 accepted time points and 239,426 iterations, and took 2372 s of CPU alone and 2296 to 2440 s a corner in the CI run. The overrun stands in signoff/pending, and on a 2-core machine this run would not finish inside CI's 120 minutes.

## 2. Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, Magic 8.3 and KLayout with the sky130A PDK under `$PDK_ROOT`, OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Tcl 8.6 with tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on the list in signoff/pending. `make crossings` also needs GNU time (`/usr/bin/time`), and `make array` and `make datasheet` need Python 3.11 or later and gnuplot.

The main job, the column trimming itself and reading the default 16-pixel pattern at the typical corner, printing the trimmed code, the pixel errors and the swing:

    make all && signoff sim signoff/madcap.toml column swing --corner typical

The tests (the swing measurement, the model's parameter extraction and the controller testbench):

    make test

CI (`.ci/run`) installs what it needs, builds everything (the controller and both layouts), runs `make test`, then `signoff run` on each configuration in signoff/ (madcap.toml, pixel.toml, comparator.toml), and prints signoff/pending. Outside CI, `make crossings` runs each block's shortest bench at the corner crossings and regenerates doc/crossings_table.rst, `make plots` regenerates the layout pictures in doc/, `make flow` places and routes the trim logic into build/flow, `make array` reads a 160 x 192 synthetic fingerprint through the column model with each corner's parameters from the last sign-off run and writes doc/array_image.png, and `make datasheet SIGNOFF_RUNS=DIR RUN_LABEL="..."` regenerates the datasheet's tables and plots from a whole sign-off run.

## 3. Blocks and ports

The blocks and their ports are given in the following table. Buses are spelled name0 to name15 in SPICE.

| Block | File | Ports |
|---|---|---|
| pixel | cells/pixel.spice | vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b fb fb_b park_b vbn vcn vpre vx vr od o n x shield |
| replica | cells/replica.spice | vdd vss col sel sel_b pre pre_b share share_b amp amp_b fb fb_b park_b vbn vcn vpre vx vr |
| column_bias | cells/column_bias.spice | vdd vss iref vbn vcn vbp vpre vx vr |
| comparator | cells/comparator.spice | vdd vss inp inn clk vbp bit bit_b |
| dac | cells/dac.spice | vdd vss code0..code5 code_b0..code_b5 out |
| column | cells/column.spice | vdd vss iref plate0..15 sel0..15 row_en pre share amp fb strobe sel_rep code0..code5 bit |
| column_short | cells/column.spice | vdd vss iref plate0 plate1 sel0 sel1 row_en pre share amp fb strobe sel_rep code0..code5 bit |
| column_pair | cells/column.spice | vdd vss iref plate0 plate1 sel0 sel1 row_en pre share amp fb strobe sel_rep vth bit |
| controller | cells/madcap.spice | vdd vss clk rst_n bit pre share amp fb strobe sel_rep row_en code0..code5 trim_done row_start |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n comp_bit pre share amp fb strobe sel_rep row_en code[5:0] trim_done row_start |
| madcap | cells/madcap.spice | vdd vss iref plate0..15 sel0..15 clk rst_n bit trim_done row_start |

The pixel's od (OTA output) and o (the node of C2, the switches and the read switch) are joined by every user except the stability testbench, which breaks the loop there; n, x and shield are brought out for the pixel testbenches. column_short holds the bias, line drivers, replica, DAC and comparator of the column with two of its pixels, and the other fourteen as their read-switch junctions and line loads; the mismatch testbenches use it. column_pair is the same without the DAC, whose threshold comes in on vth, so that the pixel testbenches can take operating points quickly. The controller's comparator input is named comp_bit because bit is a reserved word in SystemVerilog. The top level has a row_start output that is high for the boundary clock of every row. The selects must change, and bit must be sampled, in that clock.

## 4. Timing

The clock runs at 8 MHz, and a row is 16 clocks. The controller's phase lines move on the clock edges given in the following table, so that neighbouring phase edges are at least 62.5 ns apart.

| Line | Rises | Falls |
|---|---|---|
| fb (feedback short and shield drive closed) | rising edge of clock 0 | rising edge of clock 9 |
| pre | falling edge in clock 1 | rising edge of clock 3 |
| share | falling edge in clock 3 | falling edge in clock 9 |
| amp | rising edge of clock 10 | falling edge in clock 15 |
| strobe | rising edge of clock 15 | rising edge of the next clock 0 |

Clock 0 is the boundary: row_start is high, the selects change and bit is sampled. fb is high by then, so a newly selected pixel starts its row with its feedback short closed. An idle pixel keeps pre and fb high, and while share is high its park switch holds its O, N and shield at vpre, so every read starts from the same state whatever the pixel read before. While no select is high, the replica's included, the column line is parked at vpre.

After rst_n rises, the controller leaves reset on the second rising edge, waits 16 clocks for the bias, and makes six replica reads, one row each. trim_done rises on the 114th rising edge, which is also the first boundary of a pixel row, and row_en follows on the falling edge half a clock later, after sel_rep has fallen.

## 5. Layout

The pixel and the comparator are drawn by Magic Tcl scripts from the kit's device generators (layout/pixel.tcl, layout/comparator.tcl); `make layout` writes their GDS into build/layout/. Each signs off alone in a configuration of kind analog (signoff/pixel.toml, signoff/comparator.toml): zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and rows on the block alone: the pixel's unity-gain tracking slope (at least 0.98) and closed-loop gain G - 1 (5.9 to 6.6, so that one C1 unit more or less fails), and the preamplifier gain (at least 8). The cells are given in the following table.

| Cell | Size | Layout | Own row, extracted: typical, slow_cold, fast_hot |
|---|---|---|---|
| pixel | 50.8 x 50.8 um | 40 um met5 plate, met4 shield beneath, grounded via wall from met1 to met5 that abuts in a column; input pair A B B A and mirror A A B B B B A A with dummies; seven C1 units and C2 in one column beside the plate with C2 in the middle and dummies at the ends, C_X in the top strip; read-switch PMOS in a well of their own; idle park PMOS in row D beside the shield well | tracking slope 0.988, 0.985, 0.989; gain 6.32, 6.31, 6.27 |
| comparator | 71.6 x 25.3 um | preamplifier pair common-centroid, its loads interleaved with dummies, StrongARM symmetric, SR latch beside it | preamplifier gain 12.35, 14.30, 10.17 |

The own-row figures come from `signoff run signoff/pixel.toml` and `signoff run signoff/comparator.toml` in the CI run of commit 434edd1 in a clean clone. Both extracted netlists are simulated in the column. The extracted plate came out at 120.4 fF to the shield, the shield at 27.6 fF to vss and the plate at 10.0 fF to vss, and N at 5.88 fF to vss (from `signoff extract signoff/pixel.toml pixel` on commit 05a251b). The MIM column stands in the strip between the plate and the wall, so N sees only 0.39 fF of the plate and 1.80 fF of the shield (Design notes, sections 20 and 31).

![pixel layout](doc/pixel_layout.png)
![comparator layout](doc/comparator_layout.png)
