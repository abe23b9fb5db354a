* ------------------------------------------------------------
* replica.spice   Pixel with a MIM load in place of a finger
* ------------------------------------------------------------

.subckt replica vdd vss col sel sel_b pre pre_b share share_b amp amp_b
+ vbn vcn vpre vx vr

xpix  vdd vss plate col sel sel_b pre pre_b share share_b amp amp_b
+     vbn vcn vpre vx vr o o n x shield pixel

* finger stand-in, sized midway between ridge and valley at typical on
* the schematic pixel; on the drawn pixel it sits 41 mV high (listed)
xcload plate vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

.ends replica
