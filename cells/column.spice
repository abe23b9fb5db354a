* ------------------------------------------------------------
* column.spice   Sixteen pixels, replica, bias, DAC, comparator
* ------------------------------------------------------------

.include pixel.spice
.include replica.spice
.include column_bias.spice
.include comparator.spice
.include dac.spice

* ------------------------------------------------------------
* Per-pixel line gating
* ------------------------------------------------------------
* An unselected pixel keeps pre and fb high, so its plate stays parked at
* vpre with its OTA in unity gain, and never sees share or amp. Its park
* line follows the share line instead.
.subckt pixel_gate vdd vss select enable pre_line_b share_line amp_line fb_line_b
+ sel sel_b pre pre_b share share_b amp amp_b fb fb_b park_b
xsel    select enable vss vss vdd vdd sel_b sky130_fd_sc_hd__nand2_1
xseli   sel_b vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
xpre    pre_line_b sel vss vss vdd vdd pre sky130_fd_sc_hd__nand2_1
xprei   pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xshare  share_line sel vss vss vdd vdd share_b sky130_fd_sc_hd__nand2_1
xsharei share_b vss vss vdd vdd share sky130_fd_sc_hd__inv_1
xamp    amp_line sel vss vss vdd vdd amp_b sky130_fd_sc_hd__nand2_1
xampi   amp_b vss vss vdd vdd amp sky130_fd_sc_hd__inv_1
xfb     fb_line_b sel vss vss vdd vdd fb sky130_fd_sc_hd__nand2_1
xfbi    fb vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_1
xpark   share_line sel_b vss vss vdd vdd park_b sky130_fd_sc_hd__nand2_1
.ends pixel_gate

* ------------------------------------------------------------
* Column-line park
* ------------------------------------------------------------
* While no select is high, the replica's among them, the column line is
* held at vpre, so a read never starts from a floating line.
.subckt column_park vdd vss col vpre
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sel_rep
xnone0  s0 s1 s2 s3     vss vss vdd vdd none0 sky130_fd_sc_hd__nor4_1
xnone1  s4 s5 s6 s7     vss vss vdd vdd none1 sky130_fd_sc_hd__nor4_1
xnone2  s8 s9 s10 s11   vss vss vdd vdd none2 sky130_fd_sc_hd__nor4_1
xnone3  s12 s13 s14 s15 vss vss vdd vdd none3 sky130_fd_sc_hd__nor4_1
xany    none0 none1 none2 none3 vss vss vdd vdd any sky130_fd_sc_hd__nand4_1
xpark   any sel_rep vss vss vdd vdd park sky130_fd_sc_hd__nor2_1
xparki  park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1

* minimum devices: the line only has to be held, and their leakage while
* off stays small against the read pixel's drive
xparkn  col park   vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xparkp  col park_b vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends column_park

* ------------------------------------------------------------
* Column core: bias, line drivers, replica, comparator
* ------------------------------------------------------------
.subckt column_core vdd vss iref pre share amp fb strobe sel_rep vth bit
+ col pre_b_line share_line amp_line fb_b_line vbn vcn vpre vx vr sr

* bias and references
xbias vdd vss iref vbn vcn vbp vpre vx vr column_bias

* phase line drivers
xdpre   pre vss vss vdd vdd pre_b_line sky130_fd_sc_hd__inv_2
xdshare share vss vss vdd vdd share_line sky130_fd_sc_hd__buf_4
xdamp   amp vss vss vdd vdd amp_line sky130_fd_sc_hd__buf_4
xdfb    fb vss vss vdd vdd fb_b_line sky130_fd_sc_hd__inv_2
xdstb   strobe vss vss vdd vdd strobe_line sky130_fd_sc_hd__buf_2

* replica, selected by the controller alone
xgr  vdd vss sel_rep vdd pre_b_line share_line amp_line fb_b_line
+    sr sbr pr pbr hr hbr ar abr fr fbr kbr pixel_gate
xrep vdd vss col sr sbr pr pbr hr hbr ar abr fr fbr kbr vbn vcn vpre vx vr replica

* comparator and bit driver
xcmp vdd vss vth col strobe_line vbp bit_int bit_int_b comparator
xdbit bit_int vss vss vdd vdd bit sky130_fd_sc_hd__buf_2

* wire load estimates, 17 cells at a 50.8 um pitch
ccol      col        vss 90f
cpreline  pre_b_line vss 90f
cshline   share_line vss 90f
campline  amp_line   vss 90f
cfbline   fb_b_line  vss 90f
cbiasn    vbn        vss 90f
cbiasc    vcn        vss 90f
cvpre     vpre       vss 90f
cvx       vx         vss 90f
cvr       vr         vss 90f
.ends column_core

* ------------------------------------------------------------
* Threshold DAC with its code drivers
* ------------------------------------------------------------
.subckt column_dac vdd vss code0 code1 code2 code3 code4 code5 vth

* threshold DAC, code drivers sized to their tree level's 64 to 2 gates
xdc0 code0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_4
xdct0 cb0 vss vss vdd vdd ct0 sky130_fd_sc_hd__inv_4
xdc1 code1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_4
xdct1 cb1 vss vss vdd vdd ct1 sky130_fd_sc_hd__inv_4
xdc2 code2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_2
xdct2 cb2 vss vss vdd vdd ct2 sky130_fd_sc_hd__inv_2
xdc3 code3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_2
xdct3 cb3 vss vss vdd vdd ct3 sky130_fd_sc_hd__inv_2
xdc4 code4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
xdct4 cb4 vss vss vdd vdd ct4 sky130_fd_sc_hd__inv_1
xdc5 code5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_1
xdct5 cb5 vss vss vdd vdd ct5 sky130_fd_sc_hd__inv_1
xdac vdd vss ct0 ct1 ct2 ct3 ct4 ct5 cb0 cb1 cb2 cb3 cb4 cb5 vth dac
.ends column_dac

* ------------------------------------------------------------
* Column
* ------------------------------------------------------------
.subckt column vdd vss iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit

xcore vdd vss iref pre share amp fb strobe sel_rep vth bit
+ col pre_b_line share_line amp_line fb_b_line vbn vcn vpre vx vr sr column_core
xdac  vdd vss code0 code1 code2 code3 code4 code5 vth column_dac

xpark vdd vss col vpre s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sr column_park

* pixels
xg0  vdd vss sel0 row_en pre_b_line share_line amp_line fb_b_line
+    s0 sb0 p0 pb0 h0 hb0 a0 ab0 f0 fbb0 kb0 pixel_gate
xp0  vdd vss plate0 col s0 sb0 p0 pb0 h0 hb0 a0 ab0 f0 fbb0 kb0
+    vbn vcn vpre vx vr o0 o0 n0 x0 sh0 pixel
xg1  vdd vss sel1 row_en pre_b_line share_line amp_line fb_b_line
+    s1 sb1 p1 pb1 h1 hb1 a1 ab1 f1 fbb1 kb1 pixel_gate
xp1  vdd vss plate1 col s1 sb1 p1 pb1 h1 hb1 a1 ab1 f1 fbb1 kb1
+    vbn vcn vpre vx vr o1 o1 n1 x1 sh1 pixel
xg2  vdd vss sel2 row_en pre_b_line share_line amp_line fb_b_line
+    s2 sb2 p2 pb2 h2 hb2 a2 ab2 f2 fbb2 kb2 pixel_gate
xp2  vdd vss plate2 col s2 sb2 p2 pb2 h2 hb2 a2 ab2 f2 fbb2 kb2
+    vbn vcn vpre vx vr o2 o2 n2 x2 sh2 pixel
xg3  vdd vss sel3 row_en pre_b_line share_line amp_line fb_b_line
+    s3 sb3 p3 pb3 h3 hb3 a3 ab3 f3 fbb3 kb3 pixel_gate
xp3  vdd vss plate3 col s3 sb3 p3 pb3 h3 hb3 a3 ab3 f3 fbb3 kb3
+    vbn vcn vpre vx vr o3 o3 n3 x3 sh3 pixel
xg4  vdd vss sel4 row_en pre_b_line share_line amp_line fb_b_line
+    s4 sb4 p4 pb4 h4 hb4 a4 ab4 f4 fbb4 kb4 pixel_gate
xp4  vdd vss plate4 col s4 sb4 p4 pb4 h4 hb4 a4 ab4 f4 fbb4 kb4
+    vbn vcn vpre vx vr o4 o4 n4 x4 sh4 pixel
xg5  vdd vss sel5 row_en pre_b_line share_line amp_line fb_b_line
+    s5 sb5 p5 pb5 h5 hb5 a5 ab5 f5 fbb5 kb5 pixel_gate
xp5  vdd vss plate5 col s5 sb5 p5 pb5 h5 hb5 a5 ab5 f5 fbb5 kb5
+    vbn vcn vpre vx vr o5 o5 n5 x5 sh5 pixel
xg6  vdd vss sel6 row_en pre_b_line share_line amp_line fb_b_line
+    s6 sb6 p6 pb6 h6 hb6 a6 ab6 f6 fbb6 kb6 pixel_gate
xp6  vdd vss plate6 col s6 sb6 p6 pb6 h6 hb6 a6 ab6 f6 fbb6 kb6
+    vbn vcn vpre vx vr o6 o6 n6 x6 sh6 pixel
xg7  vdd vss sel7 row_en pre_b_line share_line amp_line fb_b_line
+    s7 sb7 p7 pb7 h7 hb7 a7 ab7 f7 fbb7 kb7 pixel_gate
xp7  vdd vss plate7 col s7 sb7 p7 pb7 h7 hb7 a7 ab7 f7 fbb7 kb7
+    vbn vcn vpre vx vr o7 o7 n7 x7 sh7 pixel
xg8  vdd vss sel8 row_en pre_b_line share_line amp_line fb_b_line
+    s8 sb8 p8 pb8 h8 hb8 a8 ab8 f8 fbb8 kb8 pixel_gate
xp8  vdd vss plate8 col s8 sb8 p8 pb8 h8 hb8 a8 ab8 f8 fbb8 kb8
+    vbn vcn vpre vx vr o8 o8 n8 x8 sh8 pixel
xg9  vdd vss sel9 row_en pre_b_line share_line amp_line fb_b_line
+    s9 sb9 p9 pb9 h9 hb9 a9 ab9 f9 fbb9 kb9 pixel_gate
xp9  vdd vss plate9 col s9 sb9 p9 pb9 h9 hb9 a9 ab9 f9 fbb9 kb9
+    vbn vcn vpre vx vr o9 o9 n9 x9 sh9 pixel
xg10 vdd vss sel10 row_en pre_b_line share_line amp_line fb_b_line
+    s10 sb10 p10 pb10 h10 hb10 a10 ab10 f10 fbb10 kb10 pixel_gate
xp10 vdd vss plate10 col s10 sb10 p10 pb10 h10 hb10 a10 ab10 f10 fbb10 kb10
+    vbn vcn vpre vx vr o10 o10 n10 x10 sh10 pixel
xg11 vdd vss sel11 row_en pre_b_line share_line amp_line fb_b_line
+    s11 sb11 p11 pb11 h11 hb11 a11 ab11 f11 fbb11 kb11 pixel_gate
xp11 vdd vss plate11 col s11 sb11 p11 pb11 h11 hb11 a11 ab11 f11 fbb11 kb11
+    vbn vcn vpre vx vr o11 o11 n11 x11 sh11 pixel
xg12 vdd vss sel12 row_en pre_b_line share_line amp_line fb_b_line
+    s12 sb12 p12 pb12 h12 hb12 a12 ab12 f12 fbb12 kb12 pixel_gate
xp12 vdd vss plate12 col s12 sb12 p12 pb12 h12 hb12 a12 ab12 f12 fbb12 kb12
+    vbn vcn vpre vx vr o12 o12 n12 x12 sh12 pixel
xg13 vdd vss sel13 row_en pre_b_line share_line amp_line fb_b_line
+    s13 sb13 p13 pb13 h13 hb13 a13 ab13 f13 fbb13 kb13 pixel_gate
xp13 vdd vss plate13 col s13 sb13 p13 pb13 h13 hb13 a13 ab13 f13 fbb13 kb13
+    vbn vcn vpre vx vr o13 o13 n13 x13 sh13 pixel
xg14 vdd vss sel14 row_en pre_b_line share_line amp_line fb_b_line
+    s14 sb14 p14 pb14 h14 hb14 a14 ab14 f14 fbb14 kb14 pixel_gate
xp14 vdd vss plate14 col s14 sb14 p14 pb14 h14 hb14 a14 ab14 f14 fbb14 kb14
+    vbn vcn vpre vx vr o14 o14 n14 x14 sh14 pixel
xg15 vdd vss sel15 row_en pre_b_line share_line amp_line fb_b_line
+    s15 sb15 p15 pb15 h15 hb15 a15 ab15 f15 fbb15 kb15 pixel_gate
xp15 vdd vss plate15 col s15 sb15 p15 pb15 h15 hb15 a15 ab15 f15 fbb15 kb15
+    vbn vcn vpre vx vr o15 o15 n15 x15 sh15 pixel
.ends column

* ------------------------------------------------------------
* Two pixels of the sixteen on the column core
* ------------------------------------------------------------
* The fourteen pixels left out keep their read-switch junctions on the
* column line and their loads on the shared lines, as estimates. The
* threshold comes in on vth, so that pixel benches can run DC sweeps,
* which the DAC tree's floating nodes slow down to gmin stepping at
* every point.
.subckt column_pair vdd vss iref plate0 plate1 sel0 sel1
+ row_en pre share amp fb strobe sel_rep vth bit

xcore vdd vss iref pre share amp fb strobe sel_rep vth bit
+ col pre_b_line share_line amp_line fb_b_line vbn vcn vpre vx vr sr column_core

xpark vdd vss col vpre s0 s1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss sr column_park

* pixels
xg0  vdd vss sel0 row_en pre_b_line share_line amp_line fb_b_line
+    s0 sb0 p0 pb0 h0 hb0 a0 ab0 f0 fbb0 kb0 pixel_gate
xp0  vdd vss plate0 col s0 sb0 p0 pb0 h0 hb0 a0 ab0 f0 fbb0 kb0
+    vbn vcn vpre vx vr o0 o0 n0 x0 sh0 pixel
xg1  vdd vss sel1 row_en pre_b_line share_line amp_line fb_b_line
+    s1 sb1 p1 pb1 h1 hb1 a1 ab1 f1 fbb1 kb1 pixel_gate
xp1  vdd vss plate1 col s1 sb1 p1 pb1 h1 hb1 a1 ab1 f1 fbb1 kb1
+    vbn vcn vpre vx vr o1 o1 n1 x1 sh1 pixel

* read switches of the idle pixels as one wide pair, their O side near
* 0.68 VDD; junction areas and leakage scale with the width
xstn   vpre  vss     col   vss    sky130_fd_pr__nfet_01v8 w=28   l=0.15 as=8.12  ad=8.12  ps=64.12  pd=64.12
xstp   vpre  vdd     col   vdd    sky130_fd_pr__pfet_01v8 w=84   l=0.15 as=24.36 ad=24.36 ps=176.12 pd=176.12

* loads of the idle pixels on the shared lines, estimates; the share
* line drives two gate inputs a pixel
cidle_en    row_en     vss 35f
cidle_pre   pre_b_line vss 35f
cidle_share share_line vss 60f
cidle_amp   amp_line   vss 35f
cidle_fb    fb_b_line  vss 35f
cidle_vbn   vbn        vss 400f
cidle_vpre  vpre       vss 2.8p
cidle_vx    vx         vss 140f
.ends column_pair

* ------------------------------------------------------------
* Short column for mismatch runs, with its DAC
* ------------------------------------------------------------
.subckt column_short vdd vss iref plate0 plate1 sel0 sel1
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit
xpair vdd vss iref plate0 plate1 sel0 sel1 row_en pre share amp fb strobe sel_rep vth bit
+ column_pair
xdac  vdd vss code0 code1 code2 code3 code4 code5 vth column_dac
.ends column_short
