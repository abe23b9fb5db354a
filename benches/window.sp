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
* Valley share level on the column core, share held for 10 us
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
vth    vth_src 0  {vdd*(0.25 + 48/126)}
rth    vth_src vth 200k
cth    vth     0   30f
xcol   vdd 0 iref plate_ridge plate_valley sel0 sel1
+      row_en pre share amp fb strobe sel_rep vth bit column_pair
cfr    plate_ridge  0 43f
cfv    plate_valley 0 0.1f
cbit   bit 0 5f

* ------------------------------------------------------------
* Pixel of its own, plate driven for the sweep
* ------------------------------------------------------------
* Its lines pass a row gate cell at static levels: selected, pre and
* share low, fb high. A separate supply carries its tail current. Its
* column line has no comparator, whose input draws no current at DC.
vsupd  vddd  0      {vdd}
irefw  vdd   irefws 1u
rirefw irefws irefw 1k
xbiasw vdd 0 irefw vbnw vcnw vbpw vprew vxw vrw column_bias
ronw   his   onw    1k
roffw  los   offw   1k
xgatew vdd 0 onw onw onw offw offw offw
+      sw sbw pw pbw hw hbw aw abw fw fbw kbw pixel_gate
xdut   vddd 0 plate colw sw sbw pw pbw hw hbw aw abw fw fbw kbw
+      vbnw vcnw vprew vxw vrw o o n x shield pixel
ccolw  colw  0      50f
vp     ps    0      dc 1.2
rp     ps    plate  1k

.control
set num_threads=1

* Valley share level and vpre. P floats in share inside the shield's
* positive loop, and the trapezoidal rule let it drift by 0.9 mV/us at
* slow_cold, more with a smaller time step, so this run integrates with
* the Gear method, whose result no longer moves with the step.
save v(plate_valley) v(xcol.vpre)
option method=gear
tran 1n 10.45u 0 10n
meas tran vpre_v find v(xcol.vpre) at=1100n
meas tran valley_share_v find v(plate_valley) at=1120n
meas tran valley_settled_v find v(plate_valley) at=10.45u
let share_residual_mv = 1000*abs(valley_share_v - valley_settled_v)
echo "share_residual_mv = $&share_residual_mv"
set vpre_val = "$&vpre_v"
set valley_val = "$&valley_share_v"

* The window comes from operating points of the driven pixel. A DC sweep
* of this deck started gmin stepping at every point, because of the
* comparator's latch, so each edge is found by bisection instead.
reset
save v(plate) v(o) i(vsupd)

* tracking error and slope at vpre and at the valley level
alter vp = $vpre_val
op
let err = v(o) - v(plate)
let itail = -i(vsupd)
let base_o = v(o)
let base_p = v(plate)
set err_vpre = "$&err"
set itail_vpre = "$&itail"
set base_o = "$&base_o"
set base_p = "$&base_p"
let up = $vpre_val + 0.005
alter vp = $&up
op
let miss = 1 - (v(o) - $base_o)/(v(plate) - $base_p)
set miss_vpre = "$&miss"

alter vp = $valley_val
op
let err = v(o) - v(plate)
let base_o = v(o)
let base_p = v(plate)
set err_valley = "$&err"
set base_o = "$&base_o"
set base_p = "$&base_p"
let up = $valley_val + 0.005
alter vp = $&up
op
let miss = 1 - (v(o) - $base_o)/(v(plate) - $base_p)
set miss_valley = "$&miss"

* The lower edge is where the tail current is 5 % below its value at
* vpre. Below the window the slope stays near one in weak inversion
* while the tail current fades, so the slope cannot mark it.
let itail_edge = 0.95*$itail_vpre
set itail_edge = "$&itail_edge"
set low = 0.3
set high = "$vpre_val"
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vp = $middle
  op
  let itail = -i(vsupd)
  if itail < $itail_edge
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let window_low_v = ($low + $high)/2
set window_low = "$&window_low_v"

* The upper edge is where dO/dP falls below 0.95.
set low = "$vpre_val"
set high = 2.0
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vp = $middle
  op
  let base_o = v(o)
  let base_p = v(plate)
  set base_o = "$&base_o"
  set base_p = "$&base_p"
  let up = $middle + 0.005
  alter vp = $&up
  op
  let miss = 1 - (v(o) - $base_o)/(v(plate) - $base_p)
  if miss > 0.05
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let window_high_v = ($low + $high)/2

let floor_gap_mv = 1000*($valley_val - $window_low)
let ceiling_gap_mv = 1000*(window_high_v - $vpre_val)
let tracking_mv = 1000*abs($err_vpre - $err_valley)
let loop_gain = 1/$miss_vpre
if $miss_valley > $miss_vpre
  let loop_gain = 1/$miss_valley
end

echo "window_low_v = $window_low"
echo "window_high_v = $&window_high_v"
echo "vpre_v = $vpre_val"
echo "valley_share_v = $valley_val"
echo "floor_gap_mv = $&floor_gap_mv"
echo "ceiling_gap_mv = $&ceiling_gap_mv"
echo "tracking_error_mv = $&tracking_mv"
echo "buffer_loop_gain = $&loop_gain"
rusage time
.endc
.end
