pixel_read.sp: ridge, valley and replica read on the column core
* ------------------------------------------------------------
* pixel_read.sp   Ridge, valley and replica rows on the column
* ------------------------------------------------------------
.include cells/column.spice

* plate load beyond the extraction, for the plate-capacitance check
.param plate_extra = 1a

* ------------------------------------------------------------
* Row timing (8 MHz clock, 16 clocks a row)
* ------------------------------------------------------------
.param tclk=125n row={16*tclk} first=500n edge=1n
.param fb_on=0              fb_off={9*tclk}
.param pre_on={1.5*tclk}    pre_off={3*tclk}
.param share_on={3.5*tclk}  share_off={9.5*tclk}
.param amp_on={10*tclk}     amp_off={15.5*tclk}
.param strobe_on={15*tclk}   strobe_off={16*tclk}

* ------------------------------------------------------------
* Supply, bench current and phase lines
* ------------------------------------------------------------
vdd    vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k

vpre   pre_src    0 pulse(0 {vdd} {first+pre_on}    {edge} {edge} {pre_off-pre_on-edge}     {row})
vshare share_src  0 pulse(0 {vdd} {first+share_on}  {edge} {edge} {share_off-share_on-edge} {row})
vamp   amp_src    0 pulse(0 {vdd} {first+amp_on}    {edge} {edge} {amp_off-amp_on-edge}     {row})
vfb    fb_src     0 pulse(0 {vdd} {first+fb_on}     {edge} {edge} {fb_off-fb_on-edge}       {row})
vstb   strobe_src 0 pulse(0 {vdd} {first+strobe_on} {edge} {edge} {strobe_off-strobe_on-edge} {row})
rpre   pre_src    pre    1k
rshare share_src  share  1k
ramp   amp_src    amp    1k
rfb    fb_src     fb     1k
rstb   strobe_src strobe 1k

* selects: ridge, valley, then the replica
vsel0  sel0_src  0 pulse(0 {vdd} {first+0*row+10n} {edge} {edge} {row-edge} {100*row})
vsel1  sel1_src  0 pulse(0 {vdd} {first+1*row+10n} {edge} {edge} {row-edge} {100*row})
vrep   rep_src   0 pulse(0 {vdd} {first+2*row+10n} {edge} {edge} {row-edge} {100*row})
rsel0  sel0_src  sel0    1k
rsel1  sel1_src  sel1    1k
rrep   rep_src   sel_rep 1k
ven    en_src    0 {vdd}
ren    en_src    row_en  1k

* threshold at code 48 through the DAC's output resistance, estimate
vth    vth_src   0 {vdd*(0.25 + 48/126)}
rth    vth_src   vth     200k
cth    vth       0       30f

* ------------------------------------------------------------
* Two pixels on the column core: pixel 0 ridge, pixel 1 valley, replica
* ------------------------------------------------------------
xdut vdd 0 iref plate_ridge plate_valley sel0 sel1
+ row_en pre share amp fb strobe sel_rep vth bit column_pair
cfr    plate_ridge  0 43f
cgr    plate_ridge  0 {plate_extra}
cfv    plate_valley 0 0.1f
cgv    plate_valley 0 {plate_extra}
cbit   bit 0 5f

* ------------------------------------------------------------
* Copies of one M2 and one M4 finger for their V_dsat
* ------------------------------------------------------------
* Each copy sits at its device's terminal voltages, so its V_dsat is the
* drawn finger's own, also where the pixel is an extracted netlist whose
* device names follow the layout.
ecr2d m2r_d 0 xdut.o0 0 1
ecr2g m2r_g 0 xdut.n0 0 1
ecr2s m2r_s 0 xdut.xp0.tail 0 1
xm2_ridge  m2r_d m2r_g m2r_s 0 sky130_fd_pr__nfet_01v8 w=1 l=1
ecr4g m4r_g 0 xdut.xp0.d1 0 1
xm4_ridge  m2r_d m4r_g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
ecv2d m2v_d 0 xdut.o1 0 1
ecv2g m2v_g 0 xdut.n1 0 1
ecv2s m2v_s 0 xdut.xp1.tail 0 1
xm2_valley m2v_d m2v_g m2v_s 0 sky130_fd_pr__nfet_01v8 w=1 l=1
ecv4g m4v_g 0 xdut.xp1.d1 0 1
xm4_valley m2v_d m4v_g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
ecp2d m2p_d 0 xdut.xcore.xrep.o 0 1
ecp2g m2p_g 0 xdut.xcore.xrep.n 0 1
ecp2s m2p_s 0 xdut.xcore.xrep.xpix.tail 0 1
xm2_rep    m2p_d m2p_g m2p_s 0 sky130_fd_pr__nfet_01v8 w=1 l=1
ecp4g m4p_g 0 xdut.xcore.xrep.xpix.d1 0 1
xm4_rep    m2p_d m4p_g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1

* ------------------------------------------------------------
* Window floor, a pixel of its own swept in unity gain
* ------------------------------------------------------------
* Its lines pass a row gate cell at static levels: selected, pre and
* share low, fb high.
vsupw  vddw  0      {vdd}
irefw  vdd   irefws 1u
rirefw irefws irefw 1k
xbiasw vdd 0 irefw vbnw vcnw vbpw vprew vxw vrw column_bias
vonw   onws  0      {vdd}
ronw   onws  onw    1k
roffw  0     offw   1k
xgatew vdd 0 onw onw onw offw offw offw
+      sw sbw pw pbw hw hbw aw abw fw fbw kbw pixel_gate
xwin   vddw 0 platew colw sw sbw pw pbw hw hbw aw abw fw fbw kbw
+      vbnw vcnw vprew vxw vrw ow ow nw xw shieldw pixel
ccolw  colw  0      50f
vpw    psw   0      dc 1.2
rpw    psw   platew 1k

.control
set num_threads=1

* Window floor, where the tail current is 5 % below its value at vpre,
* by bisection on operating points. A DC sweep of this deck started gmin
* stepping at every point, because of the comparator's latch.
save i(vsupw) v(vprew) v(platew)
op
let vpre_dc = v(vprew)
set vpre_val = "$&vpre_dc"
alter vpw = $vpre_val
op
let itail_edge = -0.95*i(vsupw)
set itail_edge = "$&itail_edge"
set low = 0.3
set high = "$vpre_val"
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vpw = $middle
  op
  let itail = -i(vsupw)
  if itail < $itail_edge
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let window_floor_v = ($low + $high)/2
set floor_val = "$&window_floor_v"

* The reset restores the plate source and clears the solver state, which
* slowed the transient tenfold when it was carried over.
reset

save v(vdd) v(xdut.col) v(xdut.xcore.strobe_line) v(xdut.vr)
+ v(plate_ridge) v(xdut.o0) v(xdut.n0) v(xdut.x0) v(xdut.sh0) v(xdut.xp0.ow) v(xdut.xp0.tail)
+ v(plate_valley) v(xdut.o1) v(xdut.n1) v(xdut.x1) v(xdut.sh1) v(xdut.xp1.ow) v(xdut.xp1.tail)
+ v(xdut.xcore.xrep.plate) v(xdut.xcore.xrep.o) v(xdut.xcore.xrep.n) v(xdut.xcore.xrep.x)
+ v(xdut.xcore.xrep.shield) v(xdut.xcore.xrep.xpix.ow) v(xdut.xcore.xrep.xpix.tail)
+ v(xdut.xp0.rw) v(xdut.xp1.rw) v(xdut.xcore.xrep.xpix.rw)
+ @m.xm2_ridge.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_ridge.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xm2_valley.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_valley.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xm2_rep.msky130_fd_pr__nfet_01v8[vdsat] @m.xm4_rep.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 6600n 0 10n

* levels at the strobe of each row
let half = 0.5*vecmax(v(vdd))
meas tran ridge_v   find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=1
meas tran valley_v  find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=2
meas tran replica_v find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=3
meas tran strobe0_at when v(xdut.xcore.strobe_line)=$&half rise=1
meas tran strobe1_at when v(xdut.xcore.strobe_line)=$&half rise=2
meas tran strobe2_at when v(xdut.xcore.strobe_line)=$&half rise=3

* share levels just before fb opens and N is sampled
meas tran ridge_share_v  find v(plate_ridge)  at=1620n
meas tran valley_share_v find v(plate_valley) at=3620n
let swing_mv = 1000*(valley_v - ridge_v)
let closed_loop_gain = (valley_v - ridge_v)/(ridge_share_v - valley_share_v)
let replica_offset_mv = 1000*(replica_v - (ridge_v + valley_v)/2)

* headroom of M2 and M4 at the strobe
let ridge_m2  = v(xdut.o0) - v(xdut.xp0.tail) - abs(@m.xm2_ridge.msky130_fd_pr__nfet_01v8[vdsat])
let ridge_m4  = v(vdd) - v(xdut.o0) - abs(@m.xm4_ridge.msky130_fd_pr__pfet_01v8[vdsat])
let valley_m2 = v(xdut.o1) - v(xdut.xp1.tail) - abs(@m.xm2_valley.msky130_fd_pr__nfet_01v8[vdsat])
let valley_m4 = v(vdd) - v(xdut.o1) - abs(@m.xm4_valley.msky130_fd_pr__pfet_01v8[vdsat])
let rep_m2    = v(xdut.xcore.xrep.o) - v(xdut.xcore.xrep.xpix.tail) - abs(@m.xm2_rep.msky130_fd_pr__nfet_01v8[vdsat])
let rep_m4    = v(vdd) - v(xdut.xcore.xrep.o) - abs(@m.xm4_rep.msky130_fd_pr__pfet_01v8[vdsat])
meas tran ridge_m2_headroom_v   find ridge_m2  at=$&strobe0_at
meas tran ridge_m4_headroom_v   find ridge_m4  at=$&strobe0_at
meas tran valley_m2_headroom_v  find valley_m2 at=$&strobe1_at
meas tran valley_m4_headroom_v  find valley_m4 at=$&strobe1_at
meas tran replica_m2_headroom_v find rep_m2    at=$&strobe2_at
meas tran replica_m4_headroom_v find rep_m4    at=$&strobe2_at

* largest forward bias of a junction over the three rows: p+ in the
* shield, output-switch and read-switch wells, the park switch's p+ on
* the shield, n+ on the signal nodes
let junction_fwd = -1
foreach j v(plate_ridge)-v(xdut.sh0) v(xdut.x0)-v(xdut.sh0) v(xdut.vr)-v(xdut.sh0)
+ v(xdut.o0)-v(xdut.xp0.ow) v(xdut.n0)-v(xdut.xp0.ow) v(xdut.sh0)-v(xdut.xp0.ow)
+ -v(xdut.o0) -v(xdut.n0) -v(xdut.x0) -v(plate_ridge) -v(xdut.sh0)
+ v(plate_valley)-v(xdut.sh1) v(xdut.x1)-v(xdut.sh1) v(xdut.vr)-v(xdut.sh1)
+ v(xdut.o1)-v(xdut.xp1.ow) v(xdut.n1)-v(xdut.xp1.ow) v(xdut.sh1)-v(xdut.xp1.ow)
+ -v(xdut.o1) -v(xdut.n1) -v(xdut.x1) -v(plate_valley) -v(xdut.sh1)
+ v(xdut.xcore.xrep.plate)-v(xdut.xcore.xrep.shield) v(xdut.xcore.xrep.x)-v(xdut.xcore.xrep.shield)
+ v(xdut.vr)-v(xdut.xcore.xrep.shield)
+ v(xdut.xcore.xrep.o)-v(xdut.xcore.xrep.xpix.ow) v(xdut.xcore.xrep.n)-v(xdut.xcore.xrep.xpix.ow)
+ v(xdut.xcore.xrep.shield)-v(xdut.xcore.xrep.xpix.ow)
+ -v(xdut.xcore.xrep.o) -v(xdut.xcore.xrep.n) -v(xdut.xcore.xrep.x) -v(xdut.xcore.xrep.plate)
+ -v(xdut.xcore.xrep.shield) -v(xdut.col)
+ v(xdut.o0)-v(xdut.xp0.rw) v(xdut.col)-v(xdut.xp0.rw) v(xdut.o1)-v(xdut.xp1.rw)
+ v(xdut.col)-v(xdut.xp1.rw) v(xdut.xcore.xrep.o)-v(xdut.xcore.xrep.xpix.rw)
+ v(xdut.col)-v(xdut.xcore.xrep.xpix.rw)
+ v(xdut.sh0)-v(vdd) v(xdut.sh1)-v(vdd) v(xdut.xcore.xrep.shield)-v(vdd)
  let bias = vecmax($j)
  if bias > junction_fwd
    let junction_fwd = bias
  end
end

let valley_floor_gap_mv = 1000*(valley_share_v - $floor_val)

echo "swing_mv = $&swing_mv"
echo "closed_loop_gain = $&closed_loop_gain"
echo "replica_offset_mv = $&replica_offset_mv"
echo "window_floor_v = $floor_val"
echo "valley_floor_gap_mv = $&valley_floor_gap_mv"
echo "junction_forward_v = $&junction_fwd"
rusage time
.endc
.end
