comparator bench: offset, delay, gain, supply current, kickback
* ------------------------------------------------------------
* comparator.sp   Comparator offset, delay, gain and kickback
* ------------------------------------------------------------

* ------------------------------------------------------------
* Levels and timeline
* ------------------------------------------------------------
.param vth    = {0.64*vdd}
.param ridge  = {0.472*vdd}
.param valley = {0.806*vdd}
.param span   = 20m
.param small  = 5m
.param tup    = 0.5u
.param tdown  = 20.5u
.param tb     = 40.5u
.param tc     = 42.5u

.csparam vhalf = {vdd/2}
.csparam step  = {2*span/160}
.csparam low   = {0.82-vth}

* ------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------
vsup   vdd     0 {vdd}
vdut   vdd_dut 0 {vdd}

* vbp from a PMOS diode on a 1 uA sink, as in the column bias
xmbp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
rbias  vbp ibias 10k
ibias  ibias 0 1u
cvbp   vbp 0 20f

* ------------------------------------------------------------
* Inputs
* ------------------------------------------------------------
* inp ramps up and down through the offset window at 0.25 mV a strobe, holds
* vth while the column line steps, then steps by -+small
vinp   inp_src inp_gain pwl(0 {vth} {tup} {vth-span} {tdown} {vth+span} {tb} {vth-span}
+                           {tb+5n} {vth} {tc} {vth} {tc+5n} {vth-small} {tc+250n} {vth-small}
+                           {tc+255n} {vth+small} {tc+500n} {vth+small} {tc+505n} {vth-small})
vgain  inp_gain shift 0

* DAC output resistance and tree capacitance (estimates)
rinp   inp_src inp 200k
cinp   inp 0 30f

* Column line with the pixel read path and line capacitance (estimates).
* The read switch is 77 kOhm at slow_cold, and its 366 kOhm without the
* switched well is kept here as the slower case.
vinn   inn_src shift pwl(0 {vth} {tb+5n} {vth} {tb+7n} {valley} {tb+255n} {valley} {tb+257n} {ridge}
+                        {tb+505n} {ridge} {tb+507n} {valley} {tb+755n} {valley} {tb+757n} {ridge}
+                        {tb+1005n} {ridge} {tb+1007n} {valley} {tb+1255n} {valley} {tb+1257n} {ridge}
+                        {tb+1505n} {ridge} {tb+1507n} {valley} {tc+5n} {valley} {tc+7n} {vth})
rinn   inn_src inn 366k
cinn   inn 0 100f

* both inputs move together for the low-level gain
vshift shift 0 0

* strobe at 8 MHz through a line driver impedance
vclk   clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk   clk_src clk 1k
cclk   clk 0 5f

* ------------------------------------------------------------
* Device and load
* ------------------------------------------------------------
xdut   vdd_dut 0 inp inn clk vbp bit bit_b comparator
xload  bit   0 0 vdd vdd bit_load   sky130_fd_sc_hd__inv_1
xloadb bit_b 0 0 vdd vdd bit_b_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* The latch resolves inside one default time step, where Newton can land in the
* wrong state. reltol 1e-4 makes every decision match a 0.1 ns step run.
option reltol=1e-4

save v(inp) v(inn) v(inp_src) v(inn_src) v(clk) v(bit) i(vdut) v(xdut.pre_p) v(xdut.pre_n)

* ------------------------------------------------------------
* Preamplifier gain, strobe low
* ------------------------------------------------------------
dc vgain -2m 2m 1m
let diff = v(xdut.pre_p) - v(xdut.pre_n)
let gain = (diff[4] - diff[0]) / 4m
let out_cm = (v(xdut.pre_p)[2] + v(xdut.pre_n)[2]) / 2
echo "preamp_gain = $&gain"
echo "preamp_out_v = $&out_cm"

alter vshift dc = $&low
dc vgain -2m 2m 1m
let diff = v(xdut.pre_p) - v(xdut.pre_n)
let gain = (diff[4] - diff[0]) / 4m
echo "preamp_gain_low = $&gain"
alter vshift dc = 0

* ------------------------------------------------------------
* Transient
* ------------------------------------------------------------
tran 0.5n 43.5u 0 10n

* offset and hysteresis from the flips on the up and down ramps
let dv = 1000 * (v(inp_src) - v(inn_src))
meas tran t_up when v(bit) = $&vhalf rise=1 td=0.6u
meas tran t_down when v(bit) = $&vhalf fall=1 td=20.6u
meas tran dv_up find dv at=$&t_up
meas tran dv_down find dv at=$&t_down
let up = dv_up - 500 * step
let down = dv_down + 500 * step
let offset = (up + down) / 2
let hysteresis = up - down
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

* kickback on both inputs near the threshold
let kick_inn = 1000 * (v(inn) - v(inn_src))
let kick_inp = 1000 * (v(inp) - v(inp_src))
meas tran inn_max max kick_inn from=1u to=40u
meas tran inn_min min kick_inn from=1u to=40u
meas tran inp_max max kick_inp from=1u to=40u
meas tran inp_min min kick_inp from=1u to=40u
let kick_n = (abs(inn_max) + abs(inn_min) + abs(abs(inn_max) - abs(inn_min))) / 2
let kick_p = (abs(inp_max) + abs(inp_min) + abs(abs(inp_max) - abs(inp_min))) / 2
echo "kickback_inn_mv = $&kick_n"
echo "kickback_inp_mv = $&kick_p"

* strobe to bit at the ridge and valley levels
meas tran delay_valley trig v(clk) val=$&vhalf rise=1 td=41.05u targ v(bit) val=$&vhalf fall=1 td=41.05u
meas tran delay_ridge  trig v(clk) val=$&vhalf rise=1 td=40.8u  targ v(bit) val=$&vhalf rise=1 td=40.8u
let delay = 1e9 * (delay_valley + delay_ridge + abs(delay_valley - delay_ridge)) / 2
echo "delay_ns = $&delay"

* strobe to bit at -+small about the threshold
meas tran delay_small_rise trig v(clk) val=$&vhalf rise=1 td=42.8u  targ v(bit) val=$&vhalf rise=1 td=42.8u
meas tran delay_small_fall trig v(clk) val=$&vhalf rise=1 td=43.05u targ v(bit) val=$&vhalf fall=1 td=43.05u
let delay_small = 1e9 * (delay_small_rise + delay_small_fall + abs(delay_small_rise - delay_small_fall)) / 2
echo "delay_small_ns = $&delay_small"

* supply current over 16 strobes
meas tran current avg i(vdut) from=40.5u to=42.5u
let supply = -1e6 * current
echo "supply_ua = $&supply"
.endc

.end
