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

The figures below come from the CI run (`.ci/run`, whose `signoff run signoff/madcap.toml` holds each bench's printed figures to the limits) of commit @RUN@ in a clean clone. They are schematic figures: the pixels are the schematic pixel with its estimated plate and wiring loads (cells/pixel_loads.spice), and the comparator is its extracted layout. The drawn pixel signs off alone (section 5), but its extraction is not in the column yet, because its summing and sharing nodes carry far more wiring than the estimates (signoff/pending, swing_extracted). Worst values over 20 fixed-seed mismatch samples are marked "worst of 20".

| Figure | Bench | typical | slow_cold | fast_hot | Limit or budget | Source |
|---|---|---|---|---|---|---|
| Ridge-to-valley swing at the comparator input | swing | @SW_T@ mV | @SW_S@ mV | @SW_F@ mV | at least 350 mV (stretch 600 mV) | schematic, extracted comparator |
| 16-pixel pattern after trim, pixel errors (trimmed code) | column | 0 (@CODE_T@) | 0 (@CODE_S@) | 0 (@CODE_F@) | 0 | schematic, extracted comparator |
| Row read, precharge to latched bit | column | | @RT_S@ us | | at most 5 us at slow_cold (stretch 2 us) | schematic, extracted comparator |
| Column supply current over a row cycle | column | @SUP@ uA | | | at most 60 uA (budget 27 uA) | schematic, extracted comparator |
| Trim margin, worst of 20 | margin | @TM_T@ mV | @TM_S@ mV | @TM_F@ mV | at least 100 mV | schematic, extracted comparator |
| Trimmed code from either end, worst of 20 | margin | @CR_T@ | @CR_S@ | @CR_F@ | at least 2 codes | schematic, extracted comparator |
| Output spread before trim, sigma of 20: ridge, valley, replica | pixel_read | @SP_T@ mV | @SP_S@ mV | @SP_F@ mV | 10 mV (3 sigma within the 30 mV budget) | schematic |
| Unity-gain buffer phase margin (worse of precharge and share) | stability | @PM_T@ deg | @PM_S@ deg | @PM_F@ deg | at least 55 deg (budget 70) | schematic |
| Gain-mode phase margin | stability | @GM_T@ deg | @GM_S@ deg | @GM_F@ deg | at least 55 deg | schematic |
| Bias start-up, supply ramp to tail within 5 % | bias_start | @BS_T@ us | @BS_S@ us | @BS_F@ us | at most 10 us | schematic |
| Valley share level above the OTA window floor | window | @WF_T@ mV | @WF_S@ mV | @WF_F@ mV | at least 30 mV | schematic |
| Largest junction forward bias in the pixel over a row | pixel_read | @JF_T@ V | @JF_S@ V | @JF_F@ V | at most 0.3 V | schematic |
| Replica from midway, column line | swing | @RM_T@ mV | @RM_S@ mV | @RM_F@ mV | 40 mV (missed at fast_hot, listed) | schematic, extracted comparator |
| Buffer tracking, vpre to valley level | window | @BT_T@ mV | @BT_S@ mV | @BT_F@ mV | 1 mV (missed, listed) | schematic |
| Share settling against a 10 us share | window | | @SS_S@ mV | | 1 mV at slow_cold (missed, listed) | schematic |
| Preamplifier gain | comparator | @PG_T@ | @PG_S@ | @PG_F@ | at least 8 | extracted comparator |
| DAC codes 0, 1, 62, 63, largest error | dac_dc | 0.002 mV | 0.002 mV | 0.059 mV | 1 mV | schematic |
| DAC settling, worst code step | dac_settle | 330 ns | 394 ns | 310 ns | 875 ns | schematic |

The CPU time of the longer benches in the same run is given in the following table, in seconds of ngspice analysis time for one run, measured while CI loaded all 8 cores (a margin sample alone took 62 to 68 s). The other benches took under 30 s each.

| Bench | typical | slow_cold | fast_hot | Runs a corner |
|---|---|---|---|---|
| column | @CT_T@ | @CT_S@ | @CT_F@ | 1 |
| margin, a sample | @MT_T@ | @MT_S@ | @MT_F@ | 20 |
| reset_read | @RR_T@ | @RR_S@ | @RR_F@ | 1 |
| swing | @SWT_T@ | @SWT_S@ | @SWT_F@ | 1 |

The whole `.ci/run` took @WALL@ minutes of wall time on 8 cores and @CPU@ CPU-minutes in all (user and system time of the run), against 30 minutes and 200 CPU-minutes. Unmet figures and parts not built yet stand in signoff/pending, which CI prints. The crossings of the supply and temperature ranges are in the Design review, section 2.

## 2. Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, Magic 8.3 and KLayout with the sky130A PDK under `$PDK_ROOT`, Tcl 8.6 with tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on the list in signoff/pending. `make crossings` also needs GNU time (`/usr/bin/time`).

The main job, the column trimming itself and reading the default 16-pixel pattern at the typical corner, printing the trimmed code, the pixel errors and the swing:

    make all && signoff sim signoff/madcap.toml column swing --corner typical

The tests (the swing measurement and the controller testbench):

    make test

CI (`.ci/run`) installs what it needs, builds everything (the controller and both layouts), runs `make test`, then `signoff run` on each configuration in signoff/ (madcap.toml, pixel.toml, comparator.toml), and prints signoff/pending. Outside CI, `make crossings` runs each block's shortest bench at the corner crossings and regenerates doc/crossings_table.rst, and `make plots` regenerates the layout pictures in doc/.

## 3. Blocks and ports

The blocks and their ports are given in the following table. Buses are spelled name0 to name15 in SPICE.

| Block | File | Ports |
|---|---|---|
| pixel | cells/pixel.spice | vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b vbn vcn vpre vx vr od o n x shield |
| pixel_loads | cells/pixel_loads.spice | vss plate shield o n x (estimated plate and wiring loads of a schematic pixel) |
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

After rst_n rises, the controller leaves reset on the second rising edge, waits 16 clocks for the bias, and makes six replica reads, one row each. trim_done and row_en rise on the 114th rising edge, which is also the first boundary of a pixel row.

## 5. Layout

The pixel and the comparator are drawn by Magic Tcl scripts from the kit's device generators (layout/pixel.tcl, layout/comparator.tcl); `make layout` writes their GDS into build/layout/. Each signs off alone in a configuration of kind analog (signoff/pixel.toml, signoff/comparator.toml): zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and one row on the block alone, the buffer's unity-gain tracking slope (at least 0.98) and the preamplifier gain (at least 8). The cells are given in the following table.

| Cell | Size | Layout | Own row, extracted: typical, slow_cold, fast_hot |
|---|---|---|---|
| pixel | 50.8 x 50.8 um | 40 um met5 plate, met4 shield beneath, grounded via wall from met1 to met5 that abuts in a column; input pair A B B A and mirror A A B B B B A A with dummies; C1 and C2 units in one column with C2 among them and dummies at the ends | tracking slope 0.988, 0.985, 0.989 |
| comparator | 71.6 x 25.3 um | preamplifier pair common-centroid, its loads interleaved with dummies, StrongARM symmetric, SR latch beside it | preamplifier gain 12.35, 14.30, 10.17 |

The extracted comparator is simulated in the column. The extracted pixel's plate came out at 119.8 fF to the shield, 36.3 fF from shield to vss and 10.9 fF from plate to vss (schematic estimates 135, 60 and 5 fF), from `signoff extract signoff/pixel.toml pixel`. Its MIM top plates sit on met4 islands cut in the shield, which left 24.9 fF of wiring on the summing node N (8.5 fF of it to the shield and 4.4 fF to the plate) and 17.8 fF on X. In the pixel testbenches that extraction raised every output level by about 400 mV and cut the closed-loop gain from 5.8 to 4.1, so it is not in the column yet (Design notes, section 20).

![pixel layout](doc/pixel_layout.png)
![comparator layout](doc/comparator_layout.png)
