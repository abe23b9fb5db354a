* ------------------------------------------------------------
* replica.spice   Pixel with a MIM load in place of a finger
* ------------------------------------------------------------

.subckt replica vdd vss col sel sel_b pre pre_b share share_b amp amp_b
+ fb fb_b park_b vbn vcn vpre vx vr

xpix  vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b
+     fb fb_b park_b vbn vcn vpre vx vr o o n x shield pixel

* finger stand-in, sized on the extracted pixel so that the replica sits
* as far above midway at fast_hot as below it at slow_cold. The MIM
* follows its own corner while a finger does not, so it cannot sit
* midway at every corner.
xcload plate vss sky130_fd_pr__cap_mim_m3_1 w=2.555 l=2.555

.ends replica
