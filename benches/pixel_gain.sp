pixel_gain.sp: pixel closed-loop gain from a ridge and a valley row
* ------------------------------------------------------------
* pixel_gain.sp   Closed-loop gain of the lone pixel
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

* references at the column_bias string's taps
vrefp  refp  0      {0.679*vdd}
vrefx  refx  0      {0.420*vdd}
vrefr  refr  0      {0.603*vdd}
rrefp  refp  vpre   1k
rrefx  refx  vx     1k
rrefr  refr  vr     1k

* ------------------------------------------------------------
* Row timing (8 MHz clock), precharge from the start
* ------------------------------------------------------------
.param tclk=125n tr=2n
.param pre_off={3*tclk}
.param share_on={3.5*tclk} fb_off={9*tclk} share_off={9.5*tclk}
.param amp_on={10*tclk}

* ------------------------------------------------------------
* Phase lines through 1 kOhm
* ------------------------------------------------------------
vsel   sel_src     0 {vdd}
vselb  sel_b_src   0 0
vpre   pre_src     0 pwl(0 {vdd} {pre_off} {vdd} {pre_off+tr} 0)
vpreb  pre_b_src   0 pwl(0 0 {pre_off} 0 {pre_off+tr} {vdd})
vsh    share_src   0 pwl(0 0 {share_on} 0 {share_on+tr} {vdd} {share_off} {vdd} {share_off+tr} 0)
vshb   share_b_src 0 pwl(0 {vdd} {share_on} {vdd} {share_on+tr} 0 {share_off} 0 {share_off+tr} {vdd})
vamp   amp_src     0 pwl(0 0 {amp_on} 0 {amp_on+tr} {vdd})
vampb  amp_b_src   0 pwl(0 {vdd} {amp_on} {vdd} {amp_on+tr} 0)
vfb    fb_src      0 pwl(0 {vdd} {fb_off} {vdd} {fb_off+tr} 0)
vfbb   fb_b_src    0 pwl(0 0 {fb_off} 0 {fb_off+tr} {vdd})
rsel   sel_src     sel     1k
rselb  sel_b_src   sel_b   1k
rpre   pre_src     pre     1k
rpreb  pre_b_src   pre_b   1k
rsh    share_src   share   1k
rshb   share_b_src share_b 1k
ramp   amp_src     amp     1k
rampb  amp_b_src   amp_b   1k
rfb    fb_src      fb      1k
rfbb   fb_b_src    fb_b    1k
csel   sel    0 3f
cselb  sel_b  0 3f
cpre   pre    0 3f
cpreb  pre_b  0 3f
csh    share  0 3f
cshb   share_b 0 3f
camp   amp    0 3f
campb  amp_b  0 3f
cfb    fb     0 3f
cfbb   fb_b   0 3f

* ------------------------------------------------------------
* Ridge and valley pixels
* ------------------------------------------------------------
xridge vdd 0 plate_r col_r sel sel_b pre pre_b share share_b amp amp_b fb fb_b vdd
+      vbn vcn vpre vx vr o_r o_r n_r x_r shield_r pixel
cfr    plate_r 0    43f
ccolr  col_r   0    50f

xvalley vdd 0 plate_v col_v sel sel_b pre pre_b share share_b amp amp_b fb fb_b vdd
+      vbn vcn vpre vx vr o_v o_v n_v x_v shield_v pixel
cfv    plate_v 0    0.1f
ccolv  col_v   0    50f

* ------------------------------------------------------------
* Capacitance on N
* ------------------------------------------------------------
* A third pixel, held in amplify with every port but N on a DC source,
* and a lone MIM unit are each driven with 1 V AC at 1 MHz. C_N is N's
* capacitance less eight units, so it holds N's wiring to every net (O
* and the shield held still here), the drain junctions of the O-N short
* and M2's gate with its tail free to move.
xcap   vdd 0 cap_mid cap_mid vdd 0 0 vdd 0 vdd vdd 0 0 vdd vdd
+      vbn vcn vpre vx vr cap_mid cap_mid cap_n vx cap_mid pixel
vcapm  cap_mid 0    {0.603*vdd}
vcapn  cap_n   0    dc {0.603*vdd} ac 1
xunit  unit    0    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vunit  unit    0    dc {0.603*vdd} ac 1

.control
set num_threads=1
save v(plate_r) v(plate_v) v(o_r) v(o_v) vcapn#branch vunit#branch
tran 1n 2000n 0 10n

* share levels 5 ns before fb samples N, outputs at the strobe
meas tran ridge_share_v  find v(plate_r) at=1120n
meas tran valley_share_v find v(plate_v) at=1120n
meas tran ridge_o_v      find v(o_r)     at=1937.5n
meas tran valley_o_v     find v(o_v)     at=1937.5n

* O = V_share + V_os + G (V_r - V_share), so a difference of share levels
* comes out G - 1 = C1/C2 times larger
let closed_loop_gain = (valley_o_v - ridge_o_v)/(ridge_share_v - valley_share_v)
echo "closed_loop_gain = $&closed_loop_gain"

ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_node = -imag(i(vcapn))/omega
let c_unit = -imag(i(vunit))/omega
let cn_ff = (c_node - 8*c_unit)*1e15
let unit_ff = c_unit*1e15
echo "cn_ff = $&cn_ff"
echo "unit_ff = $&unit_ff"
.endc
.end
