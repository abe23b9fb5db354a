stability.sp: pixel OTA loop gain in precharge, share and gain modes
* ------------------------------------------------------------
* stability.sp   Pixel OTA phase margin, Middlebrook probe at O
* ------------------------------------------------------------
.include cells/pixel.spice

* ------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------
vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbp   vbp   0      20f

* ------------------------------------------------------------
* Static phase lines through 1 kOhm
* ------------------------------------------------------------
vhi    hi    0      {vdd}
rhi    hi    on     1k
rlo    0     off    1k

* ------------------------------------------------------------
* Precharge: P held at vpre, valley finger
* ------------------------------------------------------------
xpre   vdd 0 plate_p col_p on off on off off on off on
+      vbn vcn vpre vx vr od_p o_p n_p x_p sh_p pixel
cfp    plate_p 0    0.1f
ccolp  col_p 0      85f
vzp    o_p   od_p   dc 0 ac 0
izp    0     o_p    dc 0 ac 0

* ------------------------------------------------------------
* Share: P floating with X, valley finger
* ------------------------------------------------------------
* P and X have no DC path in share; 10 GOhm to the valley share level
* sets the operating point and is negligible at the loop crossover.
xsh    vdd 0 plate_s col_s on off off on on off off on
+      vbn vcn vpre vx vr od_s o_s n_s x_s sh_s pixel
cfs    plate_s 0    0.1f
ccols  col_s 0      85f
vshl   shl   0      {0.567*vdd}
rshl   shl   plate_s 10g
vzs    o_s   od_s   dc 0 ac 0
izs    0     o_s    dc 0 ac 0

* ------------------------------------------------------------
* Gain: O-N short open, P at vr, O at the output centre
* ------------------------------------------------------------
* N has no DC path in gain mode; 1 GOhm from O and 6 GOhm to a bench
* level (ratio of C2 to C1) put O at 0.64 VDD without touching the AC loop.
xga    vdd 0 plate_g col_g on off off on off on on off
+      vbn vcn vpre vx vr od_g o_g n_g x_g sh_g pixel
cfg    plate_g 0    0.1f
ccolg  col_g 0      85f
vgl    gl    0      {0.36*vdd}
rgf    o_g   n_g    1g
rgg    n_g   gl     6g
vzg    o_g   od_g   dc 0 ac 0
izg    0     o_g    dc 0 ac 0

.control
set num_threads=1
save v(od_p) v(o_p) i(vzp) v(od_s) v(o_s) i(vzs) v(od_g) v(o_g) i(vzg) v(plate_s) v(n_g)
op
print v(o_p) v(o_s) v(o_g) v(plate_s) v(n_g)

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(od)/v(o) with the series
* source, Ti = i(vz)/(1 - i(vz)) with 1 A into o.
alter vzp acmag=1
ac dec 40 1k 1g
let tvp = -v(od_p)/v(o_p)
alter vzp acmag=0
alter izp acmag=1
ac dec 40 1k 1g
let tip = i(vzp)/(1 - i(vzp))
let tp = (ac1.tvp*tip - 1)/(ac1.tvp + tip + 2)
let tp_db = db(tp)
let tp_ph = 180/pi*cph(tp)
meas ac pre_f0 when tp_db=0 fall=1
meas ac pre_ph find tp_ph at=pre_f0
meas ac pre_dc find tp_db at=1e3
let precharge_pm = 180 + pre_ph
let pre_f0_mhz = pre_f0/1e6
set precharge_pm_v = "$&precharge_pm"
set pre_f0_v = "$&pre_f0_mhz"
set pre_dc_v = "$&pre_dc"
alter izp acmag=0

alter vzs acmag=1
ac dec 40 1k 1g
let tvs = -v(od_s)/v(o_s)
alter vzs acmag=0
alter izs acmag=1
ac dec 40 1k 1g
let tis = i(vzs)/(1 - i(vzs))
let ts = (ac3.tvs*tis - 1)/(ac3.tvs + tis + 2)
let ts_db = db(ts)
let ts_ph = 180/pi*cph(ts)
meas ac share_f0 when ts_db=0 fall=1
meas ac share_ph find ts_ph at=share_f0
meas ac share_dc find ts_db at=1e3
let share_pm = 180 + share_ph
let share_f0_mhz = share_f0/1e6
set share_pm_v = "$&share_pm"
set share_f0_v = "$&share_f0_mhz"
set share_dc_v = "$&share_dc"
alter izs acmag=0

alter vzg acmag=1
ac dec 40 1k 1g
let tvg = -v(od_g)/v(o_g)
alter vzg acmag=0
alter izg acmag=1
ac dec 40 1k 1g
let tig = i(vzg)/(1 - i(vzg))
let tg = (ac5.tvg*tig - 1)/(ac5.tvg + tig + 2)
let tg_db = db(tg)
let tg_ph = 180/pi*cph(tg)
meas ac gain_f0 when tg_db=0 fall=1
meas ac gain_ph find tg_ph at=gain_f0
meas ac gain_dc find tg_db at=1e3
let gain_pm = 180 + gain_ph
let gain_f0_mhz = gain_f0/1e6
set gain_pm_v = "$&gain_pm"
set gain_f0_v = "$&gain_f0_mhz"
set gain_dc_v = "$&gain_dc"

let buffer_pm = $precharge_pm_v
if $share_pm_v < $precharge_pm_v
  let buffer_pm = $share_pm_v
end

echo "precharge_pm_deg = $precharge_pm_v"
echo "share_pm_deg = $share_pm_v"
echo "buffer_pm_deg = $&buffer_pm"
echo "gain_pm_deg = $gain_pm_v"
echo "precharge_crossover_mhz = $pre_f0_v"
echo "share_crossover_mhz = $share_f0_v"
echo "gain_crossover_mhz = $gain_f0_v"
echo "precharge_dc_loop_gain_db = $pre_dc_v"
echo "share_dc_loop_gain_db = $share_dc_v"
echo "gain_dc_loop_gain_db = $gain_dc_v"
.endc
.end
