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

The figures below come from `signoff sim signoff/madcap.toml BENCH` runs of the schematics (kit devices with junction areas and estimated wire loads, no layout yet). Each bench prints its figures by name, and `signoff run` in CI holds them to the specification's limits. The table is introduced here and kept up to date with the runs that made it.

| Figure | Bench | typical | slow_cold | fast_hot | Limit or budget | Source |
|---|---|---|---|---|---|---|
| Ridge-to-valley swing at the comparator input | swing | 747 mV | 664 mV | 750 mV | at least 350 mV (budget 600 mV typical) | schematic |
| 16-pixel pattern after trim, pixel errors | column | 0 (code 51) | not run yet | not run yet | 0 | schematic |
| Row read, precharge to latched bit | column | 1.69 us | not run yet | not run yet | at most 5 us at slow_cold | schematic |
| Column supply current over a row cycle | column | 21.6 uA | | | at most 60 uA (budget 27 uA) | schematic |
| Trim margin, nominal sample | margin | 353 mV (code room 12) | not run yet | not run yet | at least 100 mV, 2 codes | schematic |
| Unity-gain buffer phase margin (worse of precharge and share) | stability | 77.8 deg | 77.3 deg | 77.9 deg | at least 55 deg (budget 70) | schematic |
| Gain-mode phase margin | stability | 92.0 deg | 92.7 deg | 93.2 deg | at least 55 deg | schematic |
| Bias start-up, supply ramp to tail within 5 % | bias_start | 1.20 us | 1.41 us | 1.19 us | at most 10 us | schematic |
| P window of the OTA input, floor to ceiling | window | 0.791 to 1.480 V | 0.840 to 1.183 V | 0.795 to 1.787 V | P range with 30 mV spare each side | schematic |
| P range used, vpre to valley share level | window | 223 mV | 208 mV | 241 mV | budget 0.18 V | schematic |
| Replica from midway, column line | swing | +0.1 mV | -30.0 mV | +48.6 mV | 40 mV (missed at fast_hot) | schematic |
| DAC codes 0, 1, 62, 63, error | dac_dc | 0.002 mV | 0.002 mV | 0.059 mV | 1 mV | schematic |
| DAC settling, worst code step | dac_settle | 329 ns | 391 ns | 310 ns | 875 ns | schematic |
| Preamplifier gain | comparator | 12.4 | 14.4 | 10.1 | at least 8 | schematic |

The column and margin runs at slow_cold and fast_hot, and the margin under 20-sample mismatch, are made by `signoff run` in CI and have not been read yet. One nominal margin run took 396 s of CPU at typical against the plan's 90 s budget, and one column run 1417 s on a loaded machine. Unmet figures and parts not built yet stand in signoff/pending.

## 2. Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Tcl 8.6, GNU make, and `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on the list in signoff/pending.

The main job, the column trimming itself and reading the default 16-pixel pattern at the typical corner, printing the trimmed code, the pixel errors and the swing:

    make all && signoff sim signoff/madcap.toml column swing --corner typical

The tests (the swing measurement and the controller testbench):

    make test

CI (`.ci/run`) installs what it needs, builds everything, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## 3. Blocks and ports

The blocks and their ports are given in the following table. Buses are spelled name0 to name15 in SPICE.

| Block | File | Ports |
|---|---|---|
| pixel | cells/pixel.spice | vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b vbn vcn vpre vx vr |
| replica | cells/replica.spice | as pixel, without plate |
| column_bias | cells/column_bias.spice | vdd vss iref vbn vcn vbp vpre vx vr |
| comparator | cells/comparator.spice | vdd vss inp inn clk vbp bit bit_b |
| dac | cells/dac.spice | vdd vss code0..code5 code_b0..code_b5 out |
| column | cells/column.spice | vdd vss iref plate0..15 sel0..15 row_en pre share amp strobe sel_rep code0..code5 bit |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n comp_bit pre share amp strobe sel_rep row_en code[5:0] trim_done row_start |
| madcap | cells/madcap.spice | vdd vss iref plate0..15 sel0..15 clk rst_n bit trim_done row_start |

The controller's comparator input is named comp_bit because bit is a reserved word in SystemVerilog. The top level has a row_start output that is high for the boundary clock of every row. The selects must change, and bit must be sampled, in that clock.

## 4. Timing

The clock runs at 8 MHz. A row is 16 clocks, given in the following table. Each phase line falls on a rising clock edge and the next one rises on the following falling edge, so neighbouring phases are 62.5 ns apart.

| Clocks | Phase |
|---|---|
| 0 | boundary (row_start high, selects change, bit sampled) |
| 1 to 2 | precharge |
| 3 to 8 | share |
| 9 to 15 | amplify, strobe high in clock 15 |

After rst_n rises, the controller leaves reset on the second rising edge, waits 16 clocks for the bias, and makes six replica reads, one row each. trim_done and row_en rise on the 114th rising edge, which is also the first boundary of a pixel row.
