window.sp: OTA input window in unity gain
* ------------------------------------------------------------
* window.sp   OTA unity-gain window against vpre and valley
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------
vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias

* comparator preamplifier load on vbp, estimate
cvbp   vbp   0      20f

* ------------------------------------------------------------
* Phase lines through 1 kOhm
* ------------------------------------------------------------
.param tr=2n
vsel   sels   0 {vdd}
vselb  selbs  0 0
vpre   pres   0 pwl(0 {vdd} 375n {vdd} {375n+tr} 0)
vpreb  prebs  0 pwl(0 0 375n 0 {375n+tr} {vdd})
vsh    shs    0 pwl(0 0 437.5n 0 {437.5n+tr} {vdd} 10.5u {vdd} {10.5u+tr} 0)
vshb   shbs   0 pwl(0 {vdd} 437.5n {vdd} {437.5n+tr} 0 10.5u 0 {10.5u+tr} {vdd})
vamp   amps   0 0
vampb  ampbs  0 {vdd}
rsel   sels   sel   1k
rselb  selbs  sel_b 1k
rpre   pres   pre   1k
rpreb  prebs  pre_b 1k
rsh    shs    share 1k
rshb   shbs   share_b 1k
ramp   amps   amp   1k
rampb  ampbs  amp_b 1k
csel   sel    0 3f
cselb  sel_b  0 3f
cpre   pre    0 3f
cpreb  pre_b  0 3f
csh    share  0 3f
cshb   share_b 0 3f
camp   amp    0 3f
campb  amp_b  0 3f

* ------------------------------------------------------------
* Pixel, plate driven for the sweep
* ------------------------------------------------------------
vsupd  vddd  0      {vdd}
* static lines: selected, unity gain, plate switches open
rhi    vdd   on     1k
rlo    0     off    1k
xdut   vddd 0 plate col on off off on off on off on
+      vbn vcn vpre vx vr o o n x shield pixel
vp     ps    0      dc 1.2
rp     ps    plate  1k
ccol   col   0      50f

* ------------------------------------------------------------
* Valley share level, plate released
* ------------------------------------------------------------
* Share runs on for 10 us, so the level at the end of a normal share
* (1120 ns) is compared with the settled one.
xval   vdd 0 plate2 col2 sel sel_b pre pre_b share share_b amp amp_b
+      vbn vcn vpre vx vr o2 o2 n2 x2 shield2 pixel
cfing  plate2 0     0.1f
ccol2  col2  0      50f

.control
set num_threads=1
save v(plate) v(o) v(vpre) v(plate2) i(vsupd)

* valley share level and vpre
tran 1n 10.45u 0 10n
meas tran vpre_v find v(vpre) at=1100n
meas tran valley_share_v find v(plate2) at=1120n
meas tran valley_settled_v find v(plate2) at=10.45u
let share_residual_mv = 1000*abs(valley_share_v - valley_settled_v)
echo "share_residual_mv = $&share_residual_mv"
set vpre_val = "$&vpre_v"
set valley_val = "$&valley_share_v"

* The upper edge is where dO/dP falls below 0.95. Below the window the
* slope stays near one in weak inversion while the tail current fades,
* so the lower edge is where the tail current is 5 % below its value at
* vpre.
dc vp 0.3 2.0 0.002
let err = v(o) - v(plate)
let miss = 1 - deriv(v(o))
let itail = -i(vsupd)
meas dc itail_vpre find itail at=$vpre_val
let itail_edge = 0.95*itail_vpre
meas dc window_low_v  find v(plate) when itail=itail_edge rise=1
meas dc window_high_v find v(plate) when miss=0.05 rise=last
let miss_min = vecmin(miss)
meas dc err_vpre   find err at=$vpre_val
meas dc err_valley find err at=$valley_val
let loop_gain = 1/miss_min
let floor_gap_mv = 1000*($valley_val - window_low_v)
let ceiling_gap_mv = 1000*(window_high_v - $vpre_val)
let tracking_mv = 1000*abs(err_vpre - err_valley)

echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
echo "vpre_v = $vpre_val"
echo "valley_share_v = $valley_val"
echo "floor_gap_mv = $&floor_gap_mv"
echo "ceiling_gap_mv = $&ceiling_gap_mv"
echo "tracking_error_mv = $&tracking_mv"
echo "buffer_loop_gain = $&loop_gain"
.endc
.end
