comparator preamplifier gain at the threshold level
* ------------------------------------------------------------
* preamp.sp   Comparator preamplifier DC gain at the threshold
* ------------------------------------------------------------

.param vth = {0.64*vdd}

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
* Inputs through the DAC and column line impedances
* ------------------------------------------------------------
vinp   inp_src 0 {vth}
vgain  inp_src_d inp_src 0
rinp   inp_src_d inp 200k
vinn   inn_src 0 {vth}
rinn   inn_src inn 100k

* strobe held low, latch in reset
vclk   clk_src 0 0
rclk   clk_src clk 1k

* ------------------------------------------------------------
* Device and load
* ------------------------------------------------------------
xdut   vdd_dut 0 inp inn clk vbp bit bit_b comparator
xload  bit   0 0 vdd vdd bit_load   sky130_fd_sc_hd__inv_1
xloadb bit_b 0 0 vdd vdd bit_b_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

dc vgain -2m 2m 1m
let diff = v(xdut.pre_p) - v(xdut.pre_n)
let gain = (diff[4] - diff[0]) / 4m
let out_cm = (v(xdut.pre_p)[2] + v(xdut.pre_n)[2]) / 2
echo "preamp_gain = $&gain"
echo "preamp_out_v = $&out_cm"
.endc

.end
