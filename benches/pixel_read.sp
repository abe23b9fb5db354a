pixel_read.sp: ridge, valley and replica read on one column line
* ------------------------------------------------------------
* pixel_read.sp   Ridge, valley and replica rows on one column
* ------------------------------------------------------------
.include cells/replica.spice

* plate load beyond the estimate, for the plate-capacitance check
.param plate_extra = 1a

* ------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------
vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias

* comparator preamplifier load on vbp, estimate
cvbp   vbp   0      20f

* tail gates of the 14 other pixels on vbn, estimate
cvbn   vbn   0      400f

* ------------------------------------------------------------
* Column line
* ------------------------------------------------------------
* comparator input and line, estimate
ccol   col   0      50f
* read switch junctions of the 14 other pixels, estimate
cjcol  col   0      35f

* ------------------------------------------------------------
* Pixels, one row each
* ------------------------------------------------------------
xridge vdd 0 plate_ridge col sel_ridge sel_b_ridge pre_ridge pre_b_ridge
+      share_ridge share_b_ridge amp_ridge amp_b_ridge vbn vcn vpre vx vr
+      o_ridge o_ridge n_ridge x_ridge shield_ridge pixel
cfr    plate_ridge  0 43f
cgr    plate_ridge  0 {plate_extra}

xvalley vdd 0 plate_valley col sel_valley sel_b_valley pre_valley pre_b_valley
+      share_valley share_b_valley amp_valley amp_b_valley vbn vcn vpre vx vr
+      o_valley o_valley n_valley x_valley shield_valley pixel
cfv    plate_valley 0 0.1f
cgv    plate_valley 0 {plate_extra}

xrep   vdd 0 col sel_rep sel_b_rep pre_rep pre_b_rep
+      share_rep share_b_rep amp_rep amp_b_rep vbn vcn vpre vx vr replica

* ------------------------------------------------------------
* Phase lines through 1 kOhm, rows at 0.5, 2.5 and 4.5 us
* ------------------------------------------------------------
vsel_ridge      sel_ridges 0 pwl(0n 0 520n 0 522n {vdd} 2520n {vdd} 2522n 0)
rsel_ridge      sel_ridges sel_ridge 1k
csel_ridge      sel_ridge 0 3f
vsel_b_ridge    sel_b_ridges 0 pwl(0n {vdd} 520n {vdd} 522n 0 2520n 0 2522n {vdd})
rsel_b_ridge    sel_b_ridges sel_b_ridge 1k
csel_b_ridge    sel_b_ridge 0 3f
vpre_ridge      pre_ridges 0 pwl(0n {vdd} 875n {vdd} 877n 0 2520n 0 2522n {vdd})
rpre_ridge      pre_ridges pre_ridge 1k
cpre_ridge      pre_ridge 0 3f
vpre_b_ridge    pre_b_ridges 0 pwl(0n 0 875n 0 877n {vdd} 2520n {vdd} 2522n 0)
rpre_b_ridge    pre_b_ridges pre_b_ridge 1k
cpre_b_ridge    pre_b_ridge 0 3f
vshare_ridge    share_ridges 0 pwl(0n 0 937.5n 0 939.5n {vdd} 1625n {vdd} 1627n 0)
rshare_ridge    share_ridges share_ridge 1k
cshare_ridge    share_ridge 0 3f
vshare_b_ridge  share_b_ridges 0 pwl(0n {vdd} 937.5n {vdd} 939.5n 0 1625n 0 1627n {vdd})
rshare_b_ridge  share_b_ridges share_b_ridge 1k
cshare_b_ridge  share_b_ridge 0 3f
vamp_ridge      amp_ridges 0 pwl(0n 0 1687.5n 0 1689.5n {vdd} 2500n {vdd} 2502n 0)
ramp_ridge      amp_ridges amp_ridge 1k
camp_ridge      amp_ridge 0 3f
vamp_b_ridge    amp_b_ridges 0 pwl(0n {vdd} 1687.5n {vdd} 1689.5n 0 2500n 0 2502n {vdd})
ramp_b_ridge    amp_b_ridges amp_b_ridge 1k
camp_b_ridge    amp_b_ridge 0 3f
vsel_valley     sel_valleys 0 pwl(0n 0 2520n 0 2522n {vdd} 4520n {vdd} 4522n 0)
rsel_valley     sel_valleys sel_valley 1k
csel_valley     sel_valley 0 3f
vsel_b_valley   sel_b_valleys 0 pwl(0n {vdd} 2520n {vdd} 2522n 0 4520n 0 4522n {vdd})
rsel_b_valley   sel_b_valleys sel_b_valley 1k
csel_b_valley   sel_b_valley 0 3f
vpre_valley     pre_valleys 0 pwl(0n {vdd} 2875n {vdd} 2877n 0 4520n 0 4522n {vdd})
rpre_valley     pre_valleys pre_valley 1k
cpre_valley     pre_valley 0 3f
vpre_b_valley   pre_b_valleys 0 pwl(0n 0 2875n 0 2877n {vdd} 4520n {vdd} 4522n 0)
rpre_b_valley   pre_b_valleys pre_b_valley 1k
cpre_b_valley   pre_b_valley 0 3f
vshare_valley   share_valleys 0 pwl(0n 0 2937.5n 0 2939.5n {vdd} 3625n {vdd} 3627n 0)
rshare_valley   share_valleys share_valley 1k
cshare_valley   share_valley 0 3f
vshare_b_valley share_b_valleys 0 pwl(0n {vdd} 2937.5n {vdd} 2939.5n 0 3625n 0 3627n {vdd})
rshare_b_valley share_b_valleys share_b_valley 1k
cshare_b_valley share_b_valley 0 3f
vamp_valley     amp_valleys 0 pwl(0n 0 3687.5n 0 3689.5n {vdd} 4500n {vdd} 4502n 0)
ramp_valley     amp_valleys amp_valley 1k
camp_valley     amp_valley 0 3f
vamp_b_valley   amp_b_valleys 0 pwl(0n {vdd} 3687.5n {vdd} 3689.5n 0 4500n 0 4502n {vdd})
ramp_b_valley   amp_b_valleys amp_b_valley 1k
camp_b_valley   amp_b_valley 0 3f
vsel_rep        sel_reps 0 pwl(0n 0 4520n 0 4522n {vdd} 6520n {vdd} 6522n 0)
rsel_rep        sel_reps sel_rep 1k
csel_rep        sel_rep 0 3f
vsel_b_rep      sel_b_reps 0 pwl(0n {vdd} 4520n {vdd} 4522n 0 6520n 0 6522n {vdd})
rsel_b_rep      sel_b_reps sel_b_rep 1k
csel_b_rep      sel_b_rep 0 3f
vpre_rep        pre_reps 0 pwl(0n {vdd} 4875n {vdd} 4877n 0 6520n 0 6522n {vdd})
rpre_rep        pre_reps pre_rep 1k
cpre_rep        pre_rep 0 3f
vpre_b_rep      pre_b_reps 0 pwl(0n 0 4875n 0 4877n {vdd} 6520n {vdd} 6522n 0)
rpre_b_rep      pre_b_reps pre_b_rep 1k
cpre_b_rep      pre_b_rep 0 3f
vshare_rep      share_reps 0 pwl(0n 0 4937.5n 0 4939.5n {vdd} 5625n {vdd} 5627n 0)
rshare_rep      share_reps share_rep 1k
cshare_rep      share_rep 0 3f
vshare_b_rep    share_b_reps 0 pwl(0n {vdd} 4937.5n {vdd} 4939.5n 0 5625n 0 5627n {vdd})
rshare_b_rep    share_b_reps share_b_rep 1k
cshare_b_rep    share_b_rep 0 3f
vamp_rep        amp_reps 0 pwl(0n 0 5687.5n 0 5689.5n {vdd} 6500n {vdd} 6502n 0)
ramp_rep        amp_reps amp_rep 1k
camp_rep        amp_rep 0 3f
vamp_b_rep      amp_b_reps 0 pwl(0n {vdd} 5687.5n {vdd} 5689.5n 0 6500n 0 6502n {vdd})
ramp_b_rep      amp_b_reps amp_b_rep 1k
camp_b_rep      amp_b_rep 0 3f

* ------------------------------------------------------------
* Copies of M2 and M4 for their V_dsat
* ------------------------------------------------------------
* Each copy sits at its device's terminal voltages, so its V_dsat is the
* device's own, also where the pixel is an extracted netlist whose device
* names follow the layout.
ecr2d m2r_d 0 o_ridge 0 1
ecr2g m2r_g 0 n_ridge 0 1
ecr2s m2r_s 0 xridge.tail 0 1
xm2_ridge  m2r_d m2r_g m2r_s 0 sky130_fd_pr__nfet_01v8 w=2 l=1
ecr4g m4r_g 0 xridge.d1 0 1
xm4_ridge  m2r_d m4r_g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
ecv2d m2v_d 0 o_valley 0 1
ecv2g m2v_g 0 n_valley 0 1
ecv2s m2v_s 0 xvalley.tail 0 1
xm2_valley m2v_d m2v_g m2v_s 0 sky130_fd_pr__nfet_01v8 w=2 l=1
ecv4g m4v_g 0 xvalley.d1 0 1
xm4_valley m2v_d m4v_g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
ecp2d m2p_d 0 xrep.o 0 1
ecp2g m2p_g 0 xrep.n 0 1
ecp2s m2p_s 0 xrep.xpix.tail 0 1
xm2_rep    m2p_d m2p_g m2p_s 0 sky130_fd_pr__nfet_01v8 w=2 l=1
ecp4g m4p_g 0 xrep.xpix.d1 0 1
xm4_rep    m2p_d m4p_g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1

* ------------------------------------------------------------
* Window floor, separate pixel and bias swept in unity gain
* ------------------------------------------------------------
vsupw  vddw  0      {vdd}
irefw  vdd   irefws 1u
rirefw irefws irefw 1k
xbiasw vdd 0 irefw vbnw vcnw vbpw vprew vxw vrw column_bias
vonw   onw   0      {vdd}
xwin   vddw 0 platew colw onw 0 0 onw 0 onw 0 onw
+      vbnw vcnw vprew vxw vrw ow ow nw xw shieldw pixel
vpw    psw   0      dc 1.2
rpw    psw   platew 1k

.control
set num_threads=1

* window floor, where the tail current is 5 % below its value at vpre
save i(vsupw) v(vprew) v(platew)
op
let vpre_dc = v(vprew)
set vpre_val = "$&vpre_dc"
dc vpw 0.3 1.6 0.002
let itail = -i(vsupw)
meas dc itail_vpre find itail at=$vpre_val
let itail_edge = 0.95*itail_vpre
meas dc window_floor_v find v(platew) when itail=itail_edge rise=1
set floor_val = "$&window_floor_v"

save v(vdd) v(col) v(plate_valley) v(o_ridge) v(o_valley) v(xrep.o)
+ v(plate_ridge) v(x_ridge) v(n_ridge) v(shield_ridge) v(xridge.ow)
+ v(x_valley) v(n_valley) v(shield_valley) v(xvalley.ow)
+ v(xrep.plate) v(xrep.x) v(xrep.n) v(xrep.shield) v(xrep.xpix.ow) v(vr)
+ v(xridge.tail) v(xvalley.tail) v(xrep.xpix.tail)
+ @m.xm2_ridge.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_ridge.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xm2_valley.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_valley.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xm2_rep.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_rep.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 6600n 0 10n

* levels at the strobe
meas tran ridge_v   find v(col) at=2375n
meas tran valley_v  find v(col) at=4375n
meas tran replica_v find v(col) at=6375n
meas tran valley_share_v find v(plate_valley) at=3620n
meas tran ridge_share_v find v(plate_ridge) at=1620n
let swing_mv = 1000*(valley_v - ridge_v)
let closed_loop_gain = (valley_v - ridge_v)/(ridge_share_v - valley_share_v)
let replica_offset_mv = 1000*(replica_v - (ridge_v + valley_v)/2)
let valley_floor_gap_mv = 1000*(valley_share_v - $floor_val)

* headroom of M2 and M4 at the strobe
let ridge_m2  = v(o_ridge) - v(xridge.tail) - abs(@m.xm2_ridge.msky130_fd_pr__nfet_01v8[vdsat])
let ridge_m4  = v(vdd) - v(o_ridge) - abs(@m.xm4_ridge.msky130_fd_pr__pfet_01v8[vdsat])
let valley_m2 = v(o_valley) - v(xvalley.tail) - abs(@m.xm2_valley.msky130_fd_pr__nfet_01v8[vdsat])
let valley_m4 = v(vdd) - v(o_valley) - abs(@m.xm4_valley.msky130_fd_pr__pfet_01v8[vdsat])
let rep_m2    = v(xrep.o) - v(xrep.xpix.tail) - abs(@m.xm2_rep.msky130_fd_pr__nfet_01v8[vdsat])
let rep_m4    = v(vdd) - v(xrep.o) - abs(@m.xm4_rep.msky130_fd_pr__pfet_01v8[vdsat])
meas tran ridge_m2_headroom_v   find ridge_m2  at=2375n
meas tran ridge_m4_headroom_v   find ridge_m4  at=2375n
meas tran valley_m2_headroom_v  find valley_m2 at=4375n
meas tran valley_m4_headroom_v  find valley_m4 at=4375n
meas tran replica_m2_headroom_v find rep_m2    at=6375n
meas tran replica_m4_headroom_v find rep_m4    at=6375n

* largest forward bias of a junction over the three rows: p+ in the
* shield and output-switch wells, n+ on the signal nodes
let junction_fwd = -1
foreach j v(plate_ridge)-v(shield_ridge) v(x_ridge)-v(shield_ridge) v(vr)-v(shield_ridge)
+ v(o_ridge)-v(xridge.ow) v(n_ridge)-v(xridge.ow) v(shield_ridge)-v(xridge.ow)
+ -v(o_ridge) -v(n_ridge) -v(x_ridge) -v(plate_ridge) -v(shield_ridge)
+ v(plate_valley)-v(shield_valley) v(x_valley)-v(shield_valley) v(vr)-v(shield_valley)
+ v(o_valley)-v(xvalley.ow) v(n_valley)-v(xvalley.ow) v(shield_valley)-v(xvalley.ow)
+ -v(o_valley) -v(n_valley) -v(x_valley) -v(plate_valley) -v(shield_valley)
+ v(xrep.plate)-v(xrep.shield) v(xrep.x)-v(xrep.shield) v(vr)-v(xrep.shield)
+ v(xrep.o)-v(xrep.xpix.ow) v(xrep.n)-v(xrep.xpix.ow) v(xrep.shield)-v(xrep.xpix.ow)
+ -v(xrep.o) -v(xrep.n) -v(xrep.x) -v(xrep.plate) -v(xrep.shield) -v(col)
  let bias = vecmax($j)
  if bias > junction_fwd
    let junction_fwd = bias
  end
end

echo "swing_mv = $&swing_mv"
echo "closed_loop_gain = $&closed_loop_gain"
echo "replica_offset_mv = $&replica_offset_mv"
echo "window_floor_v = $floor_val"
echo "valley_floor_gap_mv = $&valley_floor_gap_mv"
echo "junction_forward_v = $&junction_fwd"
.endc
.end
