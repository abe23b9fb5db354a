MADCAP model parameters: comparator offset and delay
* ------------------------------------------------------------
* model_comparator.sp   Comparator block run for the column model
* ------------------------------------------------------------
.include header.spice
.include cells.spice

.param tclk=125n first=3u step=0.5m steps=40 edge=1n

vsup vdd 0 {vdd}

* ------------------------------------------------------------
* Bias, threshold DAC at code 48 and strobe driver
* ------------------------------------------------------------
iref  vdd irefs 1u
rref  irefs iref 1k
xbias vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbn  vbn  0 90f
cvpre vpre 0 90f
cvx   vx   0 90f
cvr   vr   0 90f

rhi  vdd  one  1k
rlo  0    zero 1k
xdac vdd 0 zero zero zero zero one one one one one one zero zero vth dac

vstb strobe_src 0 pulse(0 {vdd} {first+tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rstb strobe_src strobe 1k
xdstb strobe 0 0 vdd vdd strobe_line sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* Column line: a staircase across the threshold, then +-10 mV
* ------------------------------------------------------------
* One step a clock from 20 steps below the DAC level, through the
* pixel's output resistance and the line.
.param stair_end={first+steps*tclk}
bcol col_src 0 v = v(vth) + (time < stair_end ?
+    step*(floor((time - first)/tclk) - steps/2) :
+    10m*(2*(floor((time - stair_end)/tclk) - 2*floor((time - stair_end)/(2*tclk))) - 1))
rcol col_src col 50k
ccol col 0 125f

xcmp  vdd 0 vth col strobe_line vbp bit_int bit_int_b comparator
xdbit bit_int 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

.save v(vth) v(col) v(strobe_line) v(bit_int)
.tran 0.5n {first+(steps+8)*tclk} 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.dat v(col) v(vth) v(strobe_line) v(bit_int)
* batch mode would run the .tran line once more after this block
quit
.endc
.end
