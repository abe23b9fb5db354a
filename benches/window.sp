window.sp: OTA input window in unity gain
* ------------------------------------------------------------
* window.sp   OTA unity-gain window against vpre and valley
* ------------------------------------------------------------
.include cells/column.spice

* ------------------------------------------------------------
* Supply and bench current
* ------------------------------------------------------------
vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k

* ------------------------------------------------------------
* Valley share level on the short column, share held for 10 us
* ------------------------------------------------------------
* Share runs on for 10 us, so the level at the point where fb would
* open in a normal row (1120 ns) is compared with the settled one.
.param tr=1n
vpre   pres   0 pwl(0 {vdd} 375n {vdd} {375n+tr} 0)
vsh    shs    0 pwl(0 0 437.5n 0 {437.5n+tr} {vdd} 10.5u {vdd} {10.5u+tr} 0)
vfb    fbs    0 {vdd}
vlo    los    0 0
vhi    his    0 {vdd}
rpre   pres   pre     1k
rsh    shs    share   1k
rfb    fbs    fb      1k
ramp   los    amp     1k
rstb   los    strobe  1k
rrep   los    sel_rep 1k
rsel0  los    sel0    1k
rsel1  his    sel1    1k
ren    his    row_en  1k
rcode0 los    code0   1k
rcode1 los    code1   1k
rcode2 los    code2   1k
rcode3 los    code3   1k
rcode4 his    code4   1k
rcode5 his    code5   1k
xcol   vdd 0 iref plate_ridge plate_valley sel0 sel1
+      row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit column_short
cfr    plate_ridge  0 43f
cfv    plate_valley 0 0.1f
cbit   bit 0 5f

* ------------------------------------------------------------
* Pixel of its own, plate driven for the sweep
* ------------------------------------------------------------
* Its lines pass a row gate cell at static levels: selected, pre and
* share low, fb high. A separate supply carries its tail current.
vsupd  vddd  0      {vdd}
irefw  vdd   irefws 1u
rirefw irefws irefw 1k
xbiasw vdd 0 irefw vbnw vcnw vbpw vprew vxw vrw column_bias
ronw   his   onw    1k
roffw  los   offw   1k
xgatew vdd 0 onw onw onw offw offw offw
+      sw sbw pw pbw hw hbw aw abw fw fbw pixel_gate
xdut   vddd 0 plate colw sw sbw pw pbw hw hbw aw abw fw fbw
+      vbnw vcnw vprew vxw vrw o o n x shield pixel
ccolw  colw  0      50f
xcmpw  vdd 0 vprew colw offw vbpw bitw bitbw comparator
vp     ps    0      dc 1.2
rp     ps    plate  1k

.control
set num_threads=1
save v(plate) v(o) v(vprew) v(xcol.vpre) v(plate_valley) i(vsupd)

* valley share level and vpre
tran 1n 10.45u 0 10n
meas tran vpre_v find v(xcol.vpre) at=1100n
meas tran valley_share_v find v(plate_valley) at=1120n
meas tran valley_settled_v find v(plate_valley) at=10.45u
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
