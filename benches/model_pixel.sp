MADCAP model parameters: pixel share level, closed-loop gain and settling
* ------------------------------------------------------------
* model_pixel.sp   Pixel block runs for the column model
* ------------------------------------------------------------
.include header.spice
.include cells.spice
.include column_cells.spice

* ------------------------------------------------------------
* Row timing, as in the column (8 MHz, 16 clocks a row)
* ------------------------------------------------------------
.param tclk=125n row={16*tclk} first={2*row} edge=1n
.param fb_on=0             fb_off={9*tclk}
.param pre_on={1.5*tclk}   pre_off={3*tclk}
.param share_on={3.5*tclk} share_off={9.5*tclk}
.param amp_on={10*tclk}    amp_off={15.5*tclk}
.param strobe_at={15*tclk}

vsup vdd 0 {vdd}

* ------------------------------------------------------------
* Phase lines through the column's own drivers
* ------------------------------------------------------------
* The pixels stay selected for two rows, as the replica is in the
* trim, so the second precharge starts from vr.
vsel   sel_src   0 pwl(0 0 {first+10n} 0 {first+10n+edge} {vdd})
vpre   pre_src   0 pulse(0 {vdd} {first+pre_on}   {edge} {edge} {pre_off-pre_on-edge}     {row})
vshare share_src 0 pulse(0 {vdd} {first+share_on} {edge} {edge} {share_off-share_on-edge} {row})
vamp   amp_src   0 pulse(0 {vdd} {first+amp_on}   {edge} {edge} {amp_off-amp_on-edge}     {row})
vfb    fb_src    0 pulse(0 {vdd} {first+fb_on}    {edge} {edge} {fb_off-fb_on-edge}       {row})
rsel   sel_src   sel   1k
rpre   pre_src   pre   1k
rshare share_src share 1k
ramp   amp_src   amp   1k
rfb    fb_src    fb    1k

xdpre   pre   0 0 vdd vdd pre_b_line sky130_fd_sc_hd__inv_2
xdshare share 0 0 vdd vdd share_line sky130_fd_sc_hd__buf_4
xdamp   amp   0 0 vdd vdd amp_line   sky130_fd_sc_hd__buf_4
xdfb    fb    0 0 vdd vdd fb_b_line  sky130_fd_sc_hd__inv_2

* wire load estimates, as in the column
cpreline pre_b_line 0 90f
cshline  share_line 0 90f
campline amp_line   0 90f
cfbline  fb_b_line  0 90f

* ------------------------------------------------------------
* Pixels, each with its own bias and column line
* ------------------------------------------------------------
* line, comparator input and idle read switches, estimate
.param cline=125f

.subckt finger_pixel vdd select pre_b_line share_line amp_line fb_b_line plate col cfinger=0.1f
iref  vdd irefs 1u
rref  irefs iref 1k
xbias vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbp  vbp  0 20f
cvbn  vbn  0 90f
cvcn  vcn  0 90f
cvpre vpre 0 90f
cvx   vx   0 90f
cvr   vr   0 90f
xg    vdd 0 select vdd pre_b_line share_line amp_line fb_b_line
+     s sb p pb h hb a ab f fbb kb pixel_gate
xpix  vdd 0 plate col s sb p pb h hb a ab f fbb kb vbn vcn vpre vx vr o o n x shield pixel
cf    plate 0 {cfinger}
cl    col   0 {cline}
.ends finger_pixel

.subckt replica_pixel vdd select pre_b_line share_line amp_line fb_b_line col
iref  vdd irefs 1u
rref  irefs iref 1k
xbias vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbp  vbp  0 20f
cvbn  vbn  0 90f
cvcn  vcn  0 90f
cvpre vpre 0 90f
cvx   vx   0 90f
cvr   vr   0 90f
xg    vdd 0 select vdd pre_b_line share_line amp_line fb_b_line
+     s sb p pb h hb a ab f fbb kb pixel_gate
xrep  vdd 0 col s sb p pb h hb a ab f fbb kb vbn vcn vpre vx vr replica
cl    col 0 {cline}
.ends replica_pixel

xf0 vdd sel pre_b_line share_line amp_line fb_b_line plate0 col0 finger_pixel cfinger=0.1f
xf1 vdd sel pre_b_line share_line amp_line fb_b_line plate1 col1 finger_pixel cfinger=15f
xf2 vdd sel pre_b_line share_line amp_line fb_b_line plate2 col2 finger_pixel cfinger=30f
xf3 vdd sel pre_b_line share_line amp_line fb_b_line plate3 col3 finger_pixel cfinger=43f
xr  vdd sel pre_b_line share_line amp_line fb_b_line col_rep replica_pixel

* ------------------------------------------------------------
* Levels of the first row
* ------------------------------------------------------------
* The share levels are taken as fb opens, when N stores them.
.meas tran vdd_v       find v(vdd)           at={first+fb_off-2n}
.meas tran vpre_v      find v(xf0.vpre)      at={first+fb_off-2n}
.meas tran vx_v        find v(xf0.vx)        at={first+fb_off-2n}
.meas tran vr_v        find v(xf0.vr)        at={first+fb_off-2n}
.meas tran plate0_v    find v(plate0)        at={first+fb_off-2n}
.meas tran plate1_v    find v(plate1)        at={first+fb_off-2n}
.meas tran plate2_v    find v(plate2)        at={first+fb_off-2n}
.meas tran plate3_v    find v(plate3)        at={first+fb_off-2n}
.meas tran plate_rep_v find v(xr.xrep.plate) at={first+fb_off-2n}
.meas tran col0_v      find v(col0)          at={first+strobe_at}
.meas tran col1_v      find v(col1)          at={first+strobe_at}
.meas tran col2_v      find v(col2)          at={first+strobe_at}
.meas tran col3_v      find v(col3)          at={first+strobe_at}
.meas tran col_rep_v   find v(col_rep)       at={first+strobe_at}

.save v(vdd) v(plate0) v(plate1) v(plate2) v(plate3) v(xr.xrep.plate)
+     v(col0) v(col1) v(col2) v(col3) v(col_rep) v(xf0.vpre) v(xf0.vx) v(xf0.vr)
+     v(pre_b_line) v(share_line) v(amp_line)
.tran 1n {first+2*row} 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pixel_valley.dat v(plate0) v(col0) v(pre_b_line) v(share_line) v(amp_line)
* batch mode would run the .tran line once more after this block
quit
.endc
.end
