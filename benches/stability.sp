stability.sp: pixel OTA loop gain in precharge, share and gain modes
* ------------------------------------------------------------
* stability.sp   Pixel OTA phase margin, Middlebrook probe at O
* ------------------------------------------------------------
.include cells/column.spice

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
vlo    lo    0      0
rhi    hi    on     1k
rlo    lo    off    1k

* ------------------------------------------------------------
* Precharge: P held at vpre, valley finger
* ------------------------------------------------------------
xgp    vdd 0 on on off off off off
+      s_p sb_p p_p pb_p h_p hb_p a_p ab_p f_p fb_p kb_p pixel_gate
xpre   vdd 0 plate_p col_p s_p sb_p p_p pb_p h_p hb_p a_p ab_p f_p fb_p kb_p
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
xgs    vdd 0 on on on on off off
+      s_s sb_s p_s pb_s h_s hb_s a_s ab_s f_s fb_s kb_s pixel_gate
xsh    vdd 0 plate_s col_s s_s sb_s p_s pb_s h_s hb_s a_s ab_s f_s fb_s kb_s
+      vbn vcn vpre vx vr od_s o_s n_s x_s sh_s pixel
cfs    plate_s 0    0.1f
ccols  col_s 0      85f
vshl   shl   0      {0.57*vdd}
rshl   shl   plate_s 10g
vzs    o_s   od_s   dc 0 ac 0
izs    0     o_s    dc 0 ac 0

* ------------------------------------------------------------
* Gain: O-N short open, P at vr, O at three levels
* ------------------------------------------------------------
* N has no DC path in gain mode. 1 GOhm from O to N and 1 GOhm from N to
* a bench level put O near 2 N - level, so O sits at the output centre
* (c), the ridge level (r) and the valley level (v) without touching the
* AC loop.
xgc    vdd 0 on on on off on on
+      s_c sb_c p_c pb_c h_c hb_c a_c ab_c f_c fb_c kb_c pixel_gate
xgac   vdd 0 plate_c col_c s_c sb_c p_c pb_c h_c hb_c a_c ab_c f_c fb_c kb_c
+      vbn vcn vpre vx vr od_c o_c n_c x_c sh_c pixel
cfc    plate_c 0    0.1f
ccolc  col_c 0      85f
vglc   glc   0      {0.58*vdd}
rgfc   o_c   n_c    1g
rggc   n_c   glc    1g
vzc    o_c   od_c   dc 0 ac 0
izc    0     o_c    dc 0 ac 0

xgr    vdd 0 on on on off on on
+      s_r sb_r p_r pb_r h_r hb_r a_r ab_r f_r fb_r kb_r pixel_gate
xgar   vdd 0 plate_r col_r s_r sb_r p_r pb_r h_r hb_r a_r ab_r f_r fb_r kb_r
+      vbn vcn vpre vx vr od_r o_r n_r x_r sh_r pixel
cfr    plate_r 0    0.1f
ccolr  col_r 0      85f
vglr   glr   0      {0.79*vdd}
rgfr   o_r   n_r    1g
rggr   n_r   glr    1g
vzr    o_r   od_r   dc 0 ac 0
izr    0     o_r    dc 0 ac 0

xgv    vdd 0 on on on off on on
+      s_v sb_v p_v pb_v h_v hb_v a_v ab_v f_v fb_v kb_v pixel_gate
xgav   vdd 0 plate_v col_v s_v sb_v p_v pb_v h_v hb_v a_v ab_v f_v fb_v kb_v
+      vbn vcn vpre vx vr od_v o_v n_v x_v sh_v pixel
cfv    plate_v 0    0.1f
ccolv  col_v 0      85f
vglv   glv   0      {0.37*vdd}
rgfv   o_v   n_v    1g
rggv   n_v   glv    1g
vzv    o_v   od_v   dc 0 ac 0
izv    0     o_v    dc 0 ac 0

.control
set num_threads=1
save v(od_p) v(o_p) i(vzp) v(od_s) v(o_s) i(vzs) v(plate_s)
+ v(od_c) v(o_c) i(vzc) v(od_r) v(o_r) i(vzr) v(od_v) v(o_v) i(vzv) v(vdd)
op
let o_centre_vdd = v(o_c)/v(vdd)
let o_ridge_vdd  = v(o_r)/v(vdd)
let o_valley_vdd = v(o_v)/v(vdd)
echo "share_plate_v = $&v(plate_s)"
echo "gain_o_centre_vdd = $&o_centre_vdd"
echo "gain_o_ridge_vdd = $&o_ridge_vdd"
echo "gain_o_valley_vdd = $&o_valley_vdd"

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(od)/v(o) with the series
* source, Ti = i(vz)/(1 - i(vz)) with 1 A into o.
foreach mode p s c r v
  alter vz$mode acmag=1
  ac dec 40 1k 1g
  let tv = -v(od_$mode)/v(o_$mode)
  set tv_plot = "$curplot"
  alter vz$mode acmag=0
  alter iz$mode acmag=1
  ac dec 40 1k 1g
  let ti = i(vz$mode)/(1 - i(vz$mode))
  let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  meas ac f0 when t_db=0 fall=1
  meas ac ph find t_ph at=f0
  meas ac dc_db find t_db at=1e3
  let pm = 180 + ph
  let f0_mhz = f0/1e6
  set pm_$mode = "$&pm"
  set f0_$mode = "$&f0_mhz"
  set dc_$mode = "$&dc_db"
  alter iz$mode acmag=0
end

let buffer_pm = $pm_p
if $pm_s < $pm_p
  let buffer_pm = $pm_s
end
let gain_pm = $pm_c
if $pm_r < gain_pm
  let gain_pm = $pm_r
end
if $pm_v < gain_pm
  let gain_pm = $pm_v
end

echo "precharge_pm_deg = $pm_p"
echo "share_pm_deg = $pm_s"
echo "buffer_pm_deg = $&buffer_pm"
echo "gain_centre_pm_deg = $pm_c"
echo "gain_ridge_pm_deg = $pm_r"
echo "gain_valley_pm_deg = $pm_v"
echo "gain_pm_deg = $&gain_pm"
echo "precharge_crossover_mhz = $f0_p"
echo "share_crossover_mhz = $f0_s"
echo "gain_crossover_mhz = $f0_c"
echo "precharge_dc_loop_gain_db = $dc_p"
echo "share_dc_loop_gain_db = $dc_s"
echo "gain_dc_loop_gain_db = $dc_c"
echo "gain_ridge_dc_loop_gain_db = $dc_r"
echo "gain_valley_dc_loop_gain_db = $dc_v"
.endc
.end
