* ------------------------------------------------------------
* column_bias.spice   Cascoded tail bias and reference string
* ------------------------------------------------------------

.subckt column_bias vdd vss iref vbn vcn vbp vpre vx vr

* ------------------------------------------------------------
* Cascoded NMOS reference
* ------------------------------------------------------------
* The cascode gate sits an IR drop above vbn, so one branch fed by
* iref sets both gates and there is no zero-current state.
xrcas  iref   vbn   vss  sky130_fd_pr__res_high_po w=0.35 l=150
xmc    vbn    iref  a    vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb    a      vbn   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58

* vcn filtered from the reference node against select kicks
xrvcn  iref   vcn   vss  sky130_fd_pr__res_high_po w=0.35 l=10
xccn   vcn    vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ------------------------------------------------------------
* vbp, PMOS diode of 4/1 carrying 1 uA, copied 1:1 by the comparator
* ------------------------------------------------------------
xmpb   vbp    vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=1   as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpc   vbp    iref  b    vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpm   b      vbn   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------
* Reference string, taps at 0.700, 0.600 and 0.382 VDD
* ------------------------------------------------------------
xrtop  vdd    vpre  vss  sky130_fd_pr__res_high_po w=0.35 l=99
xrpre  vpre   vr    vss  sky130_fd_pr__res_high_po w=0.35 l=33
xrmid  vr     vx    vss  sky130_fd_pr__res_high_po w=0.35 l=71.9
xrbot  vx     vss   vss  sky130_fd_pr__res_high_po w=0.35 l=126.1

* tap decoupling, 1 pF each
xcpre  vpre   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr    vr     vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcx    vx     vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------
cwbn   vbn    vss   5f
cwcn   iref   vss   5f
cwbp   vbp    vss   5f

.ends column_bias
