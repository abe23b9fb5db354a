MADCAP model parameters: bias start-up and DAC levels
* ------------------------------------------------------------
* model_refs.sp   Reference block runs for the column model
* ------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------
* Bias from a supply and iref ramped from zero in 1 us
* ------------------------------------------------------------
vsup   vdd   0      pwl(0 0 1u {vdd})
iref   vdd   irefs  pwl(0 0 1u 1u)
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias

* line and pixel loads, estimates as in the column
cvbp  vbp  0 20f
cvbn  vbn  0 490f
cvcn  vcn  0 90f
cvpre vpre 0 90f
cvx   vx   0 90f
cvr   vr   0 90f

* ------------------------------------------------------------
* DAC at the codes that the model interpolates between
* ------------------------------------------------------------
rhi  vdd one  1k
rlo  0   zero 1k
*       vdd vss code0..code5                  code_b0..code_b5             out
xd0  vdd 0 zero zero zero zero zero zero one  one  one  one  one  one  out0  dac
xd16 vdd 0 zero zero zero zero one  zero one  one  one  one  zero one  out16 dac
xd32 vdd 0 zero zero zero zero zero one  one  one  one  one  one  zero out32 dac
xd48 vdd 0 zero zero zero zero one  one  one  one  one  one  zero zero out48 dac
xd63 vdd 0 one  one  one  one  one  one  zero zero zero zero zero zero out63 dac

.meas tran vdd_v   find v(vdd)   at=9.9u
.meas tran dac0_v  find v(out0)  at=9.9u
.meas tran dac16_v find v(out16) at=9.9u
.meas tran dac32_v find v(out32) at=9.9u
.meas tran dac48_v find v(out48) at=9.9u
.meas tran dac63_v find v(out63) at=9.9u

.save v(vdd) v(vpre) v(vx) v(vr) v(vbn) v(out0) v(out16) v(out32) v(out48) v(out63)
.tran 2n 10u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
wrdata refs.dat v(vpre) v(vx) v(vr) v(vbn)
* batch mode would run the .tran line once more after this block
quit
.endc
.end
