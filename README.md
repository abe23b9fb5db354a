# MADCAP capacitive fingerprint read-out column

MADCAP is a read-out column for a capacitive fingerprint sensor on SKY130, supplied at 1.62 to 1.98 V over -40 to 105 C. Sixteen pixels and one replica pixel share a column line, a column bias, a 6-bit threshold DAC and a comparator. Each pixel senses the finger by charge sharing on its top-metal plate. Its own five-transistor OTA first runs as a unity-gain buffer that drives a shield plate beneath the sense plate, so the plate-to-shield capacitance carries no charge, and is then switched into a capacitive gain stage of gain 7 that widens the ridge-to-valley swing before the comparator decides. At power-up a successive-approximation search in the controller sets the DAC code against the replica pixel, whose MIM load places it midway between the ridge and valley levels. The technique follows the charge-sharing pixel with parasitic cancellation of Nam, Jung and Lee, "Design and Implementation of 160x192 pixel array capacitive type fingerprint sensor" (section 2).

```
 clk, rst_n ──► column_ctrl (SystemVerilog in ngspice through d_cosim)
                 │ pre share amp strobe sel_rep row_en code[5:0]   ▲ bit
                 ▼ kit line drivers                                 │
 sel[15:0] ──► kit gates (AND row_en, park) ──► pixel 0..15 ─┐      │
                                                 replica ────┼ col ─► comparator ─► bit
 iref ──► column_bias ── vbn vcn vpre vx vr vbp              │        ▲ vth
                                          dac (126-unit res_high_po string, 0.25..0.75 VDD)
```

## 1. Results

The datasheet (doc/datasheet.rst) gives every row of the specification and every own row at each corner, with its source and run, and the model, the trim logic, the layout, the planted faults and the estimates. Its tables are generated from the CI run of commit 119448e in a clean clone by `make datasheet`. The main figures of that run are given in the following table. The pixel and the comparator are their extracted layouts there, and the bias, DAC, line drivers and controller bridges are schematics with estimated column wiring.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Ridge-to-valley swing at the comparator input | 600 mV | 497 mV | 620 mV | at least 350 mV (stretch 600 mV) |
| 16-pixel pattern after trim, pixel errors (trimmed code) | 0 (47) | 0 (51) | 0 (42) | 0 |
| Row read, precharge to latched bit | | 1.69 us | | at most 5 us (stretch 2 us) |
| Column supply current over a row cycle | 21.4 uA | | | at most 60 uA |
| Trim margin, worst of 20 mismatch samples | 277 mV | 193 mV | 269 mV | at least 100 mV |
| Trimmed code from either end, worst of 20 | 14 | 10 | 19 | at least 2 codes |
| Buffer and gain-mode phase margins | 78.6, 94.3 deg | 78.1, 94.2 deg | 78.6, 95.4 deg | at least 55 deg |
| Model against transistors on the swing | 1.3 % | 0.6 % | 4.3 % | within 10 % |
| Trim logic: bench failures, unknown outputs after reset | 0, 0 | | | 0 |
| Trim logic routed: violations, setup and hold slack (slow and fast Liberty, 5 % derate) | 0, 8.28 ns, 0.110 ns | | | 0, at least 0 |

Two own rows from the plan's budgets stay unmet with three recorded attempts each (doc/attempts): the buffer's tracking error (2.6 to 2.8 mV against 1 mV) and the read switch at slow_cold (366 kOhm against 100 kOhm). The column reads with no error at every corner. They stand in signoff/pending, which CI prints.

The last `.ci/run`, of commit 9e06fc8 in a clean clone, took 22.0 minutes of wall time on 8 cores and 165 CPU-minutes in all (user and system time of the run), against 30 minutes and 200 CPU-minutes, and gave the same figures as the run of 119448e in every row of the three configurations. The longest runs were the column deck (711 to 767 s of CPU a corner) and the 60 margin samples (78 to 81 s each on average, 99 s at most), measured while CI loaded all 8 cores.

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
| pixel | cells/pixel.spice | vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b vbn vcn vpre vx vr od o n x shield |
| replica | cells/replica.spice | vdd vss col sel sel_b pre pre_b share share_b amp amp_b vbn vcn vpre vx vr |
| column_bias | cells/column_bias.spice | vdd vss iref vbn vcn vbp vpre vx vr |
| comparator | cells/comparator.spice | vdd vss inp inn clk vbp bit bit_b |
| dac | cells/dac.spice | vdd vss code0..code5 code_b0..code_b5 out |
| column | cells/column.spice | vdd vss iref plate0..15 sel0..15 row_en pre share amp strobe sel_rep code0..code5 bit |
| column_short | cells/column.spice | vdd vss iref plate0 plate1 sel0 sel1 row_en pre share amp strobe sel_rep code0..code5 bit |
| controller | cells/madcap.spice | vdd vss clk rst_n bit pre share amp strobe sel_rep row_en code0..code5 trim_done row_start |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n comp_bit pre share amp strobe sel_rep row_en code[5:0] trim_done row_start |
| madcap | cells/madcap.spice | vdd vss iref plate0..15 sel0..15 clk rst_n bit trim_done row_start |

The pixel's od (OTA output) and o (the node of C2, the switches and the read switch) are joined by every user except the stability testbench, which breaks the loop there; n, x and shield are brought out for the pixel testbenches. column_short holds the bias, line drivers, replica, DAC and comparator of the column with two of its pixels, and the other fourteen as their read-switch junctions and line loads; the mismatch testbenches use it. The controller's comparator input is named comp_bit because bit is a reserved word in SystemVerilog. The top level has a row_start output that is high for the boundary clock of every row. The selects must change, and bit must be sampled, in that clock.

## 4. Timing

The clock runs at 8 MHz. A row is 16 clocks, given in the following table. Each phase line falls on a rising clock edge and the next one rises on the following falling edge, so neighbouring phases are 62.5 ns apart.

| Clocks | Phase |
|---|---|
| 0 | boundary (row_start high, selects change, bit sampled) |
| 1 to 2 | precharge |
| 3 to 8 | share |
| 9 to 15 | amplify, strobe high in clock 15 |

After rst_n rises, the controller leaves reset on the second rising edge, waits 16 clocks for the bias, and makes six replica reads, one row each. trim_done rises on the 114th rising edge, which is also the first boundary of a pixel row, and row_en follows on the falling edge half a clock later, after sel_rep has fallen.

## 5. Layout

The pixel and the comparator are drawn by Magic Tcl scripts from the kit's device generators (layout/pixel.tcl, layout/comparator.tcl); `make layout` writes their GDS into build/layout/. Each signs off alone in a configuration of kind analog (signoff/pixel.toml, signoff/comparator.toml): zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and one row on the block alone, the buffer's unity-gain tracking slope (at least 0.98) and the preamplifier gain (at least 8). The cells are given in the following table.

| Cell | Size | Layout | Own row, extracted: typical, slow_cold, fast_hot |
|---|---|---|---|
| pixel | 50.8 x 50.8 um | 40 um met5 plate, met4 shield beneath, grounded via wall from met1 to met5 that abuts in a column; input pair A B B A and mirror A A B B B B A A with dummies; C1 and C2 units in one column beside the plate with C2 among them and dummies at the ends, C_X in the top strip | tracking slope 0.988, 0.985, 0.989 |
| comparator | 71.6 x 25.3 um | preamplifier pair common-centroid, its loads interleaved with dummies, StrongARM symmetric, SR latch beside it | preamplifier gain 12.35, 14.30, 10.17 |

Both extracted netlists are simulated in the column. The extracted plate came out at about 120 fF to the shield, 36 fF from shield to vss and 10.3 fF from plate to vss (schematic estimates 135, 60 and 5 fF), from `signoff extract signoff/pixel.toml pixel`. The MIM column stands in the strip between the plate and the wall, so the summing node N sees only 0.41 fF of the plate and 0.32 fF of the shield (Design notes, section 20).

![pixel layout](doc/pixel_layout.png)
![comparator layout](doc/comparator_layout.png)
