* ------------------------------------------------------------
* comparator.spice   Preamplifier, StrongARM latch and SR latch
* ------------------------------------------------------------

.subckt comparator vdd vss inp inn clk vbp bit bit_b

* ------------------------------------------------------------
* Preamplifier bias
* ------------------------------------------------------------
* 1 uA copy of the column bias into the tail diode
xmb1   nbias vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
* long diode and five like tail units for a 5 uA tail. A single 10/2 tail gave
* 5.9 uA, as its width sits away from the diode's.
xmb2   nbias nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmt1   tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmt2   tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmt3   tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmt4   tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58
xmt5   tail  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=2 as=0.58 ad=0.58 ps=4.58  pd=4.58

* ------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------
* wide pair near weak inversion for gm and a low V_GS at 0.82 V inputs
xm1    pre_n inp   tail vss  sky130_fd_pr__nfet_01v8 w=8  l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2    pre_p inn   tail vss  sky130_fd_pr__nfet_01v8 w=8  l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* loads of 4 x 63 kOhm, about 250 kOhm a side for a gain above 8 at fast_hot
xrn1   vdd   ln1   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrn2   ln1   ln2   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrn3   ln2   ln3   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrn4   ln3   pre_n vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrp1   vdd   lp1   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrp2   lp1   lp2   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrp3   lp2   lp3   vss  sky130_fd_pr__res_high_po w=0.35 l=62
xrp4   lp3   pre_p vss  sky130_fd_pr__res_high_po w=0.35 l=62

* ------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------
xms0   sa_s  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58
* longer input pair, its offset is divided by the preamplifier gain
xms1   sa_a  pre_p sa_s vss  sky130_fd_pr__nfet_01v8 w=1  l=0.3  as=0.29 ad=0.29 ps=2.58  pd=2.58
xms2   sa_b  pre_n sa_s vss  sky130_fd_pr__nfet_01v8 w=1  l=0.3  as=0.29 ad=0.29 ps=2.58  pd=2.58

* cross-coupled pairs
xms3   out_a out_b sa_a vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xms4   out_b out_a sa_b vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xms5   out_a out_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xms6   out_b out_a vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58

* reset while clk is low
xmr1   out_a clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmr2   out_b clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmr3   sa_a  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmr4   sa_b  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------
* out_a falls when inp > inn and sets bit. The latch inputs drive the bottom
* NMOS, whose gate load does not depend on the stored bit, to avoid hysteresis.
xmq1   bit   out_a vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq2   bit   bit_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq3   bit   bit_b q_s  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq4   q_s   out_a vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq5   bit_b out_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq6   bit_b bit   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq7   bit_b bit   qb_s vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58
xmq8   qb_s  out_b vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58

.ends comparator
