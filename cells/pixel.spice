* ------------------------------------------------------------
* pixel.spice   Charge-sharing pixel with shield-driving OTA
* ------------------------------------------------------------

* ------------------------------------------------------------
* Pixel, OTA output (od) apart from its loads (o)
* ------------------------------------------------------------
* The split exists only so that the stability testbench can break the
* loop at O; every other user joins od and o.
.subckt pixel vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b
+ fb fb_b park_b vbn vcn vpre vx vr od o n x shield

* ------------------------------------------------------------
* OTA
* ------------------------------------------------------------
* input pair, 2/1 each, L = 1 for an open-loop gain near 100 at a small
* plate load; two fingers a device, drawn A B B A
xm1a d1   plate tail vss sky130_fd_pr__nfet_01v8 w=1  l=1    as=0.29 ad=0.29 ps=2.58  pd=2.58
xm1b d1   plate tail vss sky130_fd_pr__nfet_01v8 w=1  l=1    as=0.29 ad=0.29 ps=2.58  pd=2.58
xm2a od   n     tail vss sky130_fd_pr__nfet_01v8 w=1  l=1    as=0.29 ad=0.29 ps=2.58  pd=2.58
xm2b od   n     tail vss sky130_fd_pr__nfet_01v8 w=1  l=1    as=0.29 ad=0.29 ps=2.58  pd=2.58

* wide mirror for a low V_SG, which sets the window ceiling at slow_cold
* 20/1 each as four 5/1 fingers, drawn A A B B B B A A
xm3a d1   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm3b d1   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm3c d1   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm3d d1   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4a od   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4b od   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4c od   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4d od   d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    as=1.45 ad=1.45 ps=10.58 pd=10.58

* cascode, gate parked at vss when the pixel is not selected
xm6  tail cg    mid  vss sky130_fd_pr__nfet_01v8 w=3  l=0.5  as=0.87 ad=0.87 ps=6.58  pd=6.58
* tail, 1.5x the reference device for 1.5 uA
xm5  mid  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=2   as=0.44 ad=0.44 ps=3.58  pd=3.58

* cascode gate select
xcgn vcn  sel   cg   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgp vcn  sel_b cg   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgd cg   sel_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------
* Capacitors, 2 x 2 um MIM units
* ------------------------------------------------------------
* sharing capacitor, one unit
xcx  x    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* feedback, one unit from O to N (bottom plate on the driven side)
xc2  n    o     sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gain setting, seven units from N to vss, so G = 1 + C1/C2 = 8 less the
* losses on N; wiring on N kept to a few fF, since it does not follow the
* MIM corner
xc1a n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1b n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1c n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1d n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1e n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1f n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1g n    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------
* Switches
* ------------------------------------------------------------
* precharge and park, P to vpre, PMOS alone near 0.68 VDD, 20 kOhm at slow_cold
xspre  plate pre_b   vpre  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* The PMOS halves of the share and restore switches sit in an n-well
* tied to the shield, which follows P while they conduct, so V_BS stays
* near zero and they still conduct near 0.9 V at slow_cold.

* share, P to X, sized for 1 mV of settling in share at slow_cold
xshn   plate share   x     vss    sky130_fd_pr__nfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xshp   plate share_b x     shield sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* restore, P to vr
xsrs   plate amp_b   vr    shield sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* X to vx in precharge and amplify, NMOS alone near 0.42 VDD
xsxp   x     pre     vx    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsxa   x     amp     vx    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* The O-N short and the shield switch open on fb, half a clock before
* share does, so the share switch's turn-off charge lands on P and X
* alone and is not sampled on N.

* The PMOS halves of the short and shield switches have drains on O,
* which rises up to 0.5 V above the floating shield in amplify. Their
* well (ow) follows the shield only while they conduct and is pulled to
* vdd while fb is low, so no p+ junction on O is forward-biased.

* O-N short, closed while fb is high
xsfn   o     fb      n     vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsfp   o     fb_b    n     ow     sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* shield drive, closed while fb is high
xsdn   o     fb      shield vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsdp   o     fb_b    shield ow     sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* output-switch well to the shield while fb is high, to vdd while low
xwsh   ow    fb_b    shield ow     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* long, so that the overlap at the fb edge, when fb has fallen and fb_b
* has not yet risen, moves little charge from vdd into the shield
xwdd   ow    fb      vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42

* An idle pixel keeps fb closed, so O, N and the shield float together
* with the tail off, at the level its last read left. They are parked at
* vpre while share is high and the pixel is not selected, so that every
* read starts at P's own level. Parking in share, not at deselection,
* keeps the last pixel's charge off vpre during the next precharge.

* idle park, shield to vpre; O and N follow through the fb switches
xspk   shield park_b vpre  vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* The PMOS halves of the read switch sit in a well (rw) of their own,
* tied to O while the pixel is selected and to vdd while it is idle, so
* they keep V_BS at zero and still conduct near 0.86 V at slow_cold.

* read, O to the column line
xsrn   o     sel     col   vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsrpa  o     sel_b   col   rw     sky130_fd_pr__pfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsrpb  o     sel_b   col   rw     sky130_fd_pr__pfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* Read-switch well to O while sel is high, to vdd while low. The tie to O
* is two long devices in series, because a single short one leaks enough
* from vdd at fast_hot to lift the idle O and, through it, the column line.
xrwoa  rw    sel_b   rwm   rw     sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
xrwob  rwm   sel_b   o     rw     sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
xrwd   rw    sel     vdd   vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends pixel
