pixel_alone.sp: pixel OTA tracking in unity gain, pixel alone
* ------------------------------------------------------------
* pixel_alone.sp   Unity-gain tracking slope of the lone pixel
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------
vsup   vdd   0      {vdd}

* tail bias from a diode of the tail's size at the tail current
ibn    vdd   bnd    1.5u
xmbn   bnd   bnd    0     0 sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.44 ad=0.44 ps=3.58 pd=3.58
rbn    bnd   vbn    1k

* The cascode gate sits 0.15 V above the tail gate, as in column_bias.
vcns   cns   bnd    dc 0.15
rcn    cns   vcn    1k

* references
vpres  pres  0      {0.68*vdd}
vxs    xs    0      {0.42*vdd}
vrs    rs    0      {0.603*vdd}
rpre   pres  vpre   1k
rx     xs    vx     1k
rr     rs    vr     1k

* ------------------------------------------------------------
* Pixel in unity gain: selected, fb high, precharge, share and amp low
* ------------------------------------------------------------
rhi    vdd   on     1k
rlo    0     off    1k
xdut   vdd 0 plate col on off off on off on off on on off on
+      vbn vcn vpre vx vr o o n x shield pixel
vp     ps    0      dc {0.62*vdd}
rp     ps    plate  1k
ccol   col   0      50f

.control
set num_threads=1
save v(vdd) v(plate) v(o)
op
let lo = 0.56*v(vdd)
let hi = 0.68*v(vdd)
let step = (hi - lo)/100
dc vp $&lo $&hi $&step

* secant slope over the range, and the lowest local slope
let last = length(v(o)) - 1
let tracking_slope = (v(o)[last] - v(o)[0])/(v(plate)[last] - v(plate)[0])
let local_slope = deriv(v(o))/deriv(v(plate))
let local_slope_min = vecmin(local_slope)
echo "tracking_slope = $&tracking_slope"
echo "local_slope_min = $&local_slope_min"
.endc
.end
