bias_start.sp: column bias start-up from a supply and iref ramp
* ------------------------------------------------------------
* bias_start.sp   Bias start-up with one selected pixel
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supply and reference current ramped from zero in 1 us
* ------------------------------------------------------------
vsup   vdd   0      pwl(0 0 1u {vdd})
vsupd  vddd  0      pwl(0 0 1u {vdd})
iref   vdd   irefs  pwl(0 0 1u 1u)
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias

* comparator preamplifier load on vbp, estimate
cvbp   vbp   0      20f
* tail gates of the other 16 pixels on vbn, estimate
cvbn   vbn   0      400f

* ------------------------------------------------------------
* Selected pixel in precharge, its own supply to read the tail
* ------------------------------------------------------------
rhi    vdd   on     1k
rlo    0     off    1k
xdut   vddd 0 plate col on off on off off on off on on off on vbn vcn vpre vx vr o o n x shield pixel
cfing  plate 0      0.1f
ccol   col   0      85f

.control
set num_threads=1
save i(vsupd)
tran 2n 12u 0 10n
let itail = -i(vsupd)
meas tran itail_final avg itail from=11u to=12u
let dev = abs(itail - itail_final)/itail_final
meas tran settle_s when dev=0.05 cross=last
let settle_us = settle_s*1e6
let itail_ua = itail_final*1e6
echo "settle_us = $&settle_us"
echo "tail_ua = $&itail_ua"
.endc
.end
