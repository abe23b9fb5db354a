switches.sp: pixel switch on-resistance over each node range
* ------------------------------------------------------------
* switches.sp   Pixel switch on-resistance over node ranges
* ------------------------------------------------------------
.include cells/pixel.spice

* ------------------------------------------------------------
* Supply, bias and static lines
* ------------------------------------------------------------
vsup   vdd   0      {vdd}
iref   vdd   irefs  1u
rirefs irefs iref   1k
xbias  vdd 0 iref vbn vcn vbp vpre vx vr column_bias
cvbp   vbp   0      20f
rhi    vdd   on     1k
rlo    0     off    1k

* ------------------------------------------------------------
* One pixel a switch, 10 mV across the switch under test
* ------------------------------------------------------------
* Each switch has node sw on one side and sw + 10 mV on the other,
* and every other DC path from those nodes is open. The shield, which
* carries the well of the share and restore PMOS, is held at sw as it
* follows P in operation.
vsw    sw    0      dc 1
vt1    p1    sw     dc 0.01
vt2    p2    sw     dc 0.01
vt3    p3    sw     dc 0.01
vt4    p4    sw     dc 0.01
vt5    p5    sw     dc 0.01
vt6    p6    sw     dc 0.01
vt7    p7    sw     dc 0.01
vt8    p8    sw     dc 0.01

* precharge, P to vpre
xt1    vdd 0 p1 c1 off on on off off on off on on off on vbn vcn sw vx vr od1 o1 n1 x1 s1 pixel
* share, P to X
xt2    vdd 0 p2 c2 off on off on on off off on on off on vbn vcn vpre vx vr od2 o2 n2 sw sw pixel
* restore, P to vr
xt3    vdd 0 p3 c3 off on off on off on on off off on on vbn vcn vpre vx sw od3 o3 n3 x3 sw pixel
* X to vx, precharge device
xt4    vdd 0 q4 c4 off on on off off on off on on off on vbn vcn vpre sw vr od4 o4 n4 p4 s4 pixel
* O-N short
xt5    vdd 0 q5 c5 off on off on off on off on on off on vbn vcn vpre vx vr od5 sw p5 x5 s5 pixel
* shield drive, O to shield
xt6    vdd 0 q6 c6 off on off on off on off on on off on vbn vcn vpre vx vr od6 sw n6 x6 p6 pixel
* read, O to column
xt7    vdd 0 q7 p7 on off off on off on on off off on on vbn vcn vpre vx vr od7 sw n7 x7 s7 pixel
* idle park, shield to vpre
xt8    vdd 0 q8 c8 off on off on off on off on off on off vbn vcn sw vx vr od8 o8 n8 x8 p8 pixel

.control
set num_threads=1
save v(vdd) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vt6) i(vt7) i(vt8) v(vpre) v(vx) v(vr)
op
let supply = v(vdd)
let pre_lo   = v(vpre) - 0.03
let pre_hi   = v(vpre) + 0.03
let r_lo     = v(vr) - 0.03
let r_hi     = v(vr) + 0.03
let x_lo     = v(vx) - 0.03
let x_hi     = v(vx) + 0.03
let win_lo   = 0.55*supply
let win_hi   = v(vpre) + 0.03
let rd_lo    = 0.40*supply
let rd_hi    = 0.88*supply
set pre_lo = "$&pre_lo"
set pre_hi = "$&pre_hi"
set r_lo = "$&r_lo"
set r_hi = "$&r_hi"
set x_lo = "$&x_lo"
set x_hi = "$&x_hi"
set win_lo = "$&win_lo"
set win_hi = "$&win_hi"
set rd_lo = "$&rd_lo"
set rd_hi = "$&rd_hi"

dc vsw 0.3 1.7 0.005
let r1 = 0.01/abs(i(vt1))/1e3
let r2 = 0.01/abs(i(vt2))/1e3
let r3 = 0.01/abs(i(vt3))/1e3
let r4 = 0.01/abs(i(vt4))/1e3
let r5 = 0.01/abs(i(vt5))/1e3
let r6 = 0.01/abs(i(vt6))/1e3
let r7 = 0.01/abs(i(vt7))/1e3
let r8 = 0.01/abs(i(vt8))/1e3

* worst on-resistance over each node range, kOhm
meas dc precharge_kohm max r1 from=$pre_lo to=$pre_hi
meas dc share_kohm     max r2 from=$win_lo to=$win_hi
meas dc restore_kohm   max r3 from=$r_lo   to=$r_hi
meas dc x_to_vx_kohm   max r4 from=$x_lo   to=$x_hi
meas dc short_kohm     max r5 from=$win_lo to=$win_hi
meas dc shield_kohm    max r6 from=$win_lo to=$win_hi
meas dc read_kohm      max r7 from=$rd_lo  to=$rd_hi
meas dc park_kohm      max r8 from=$pre_lo to=$pre_hi
meas dc read_at_win_lo_kohm find r7 at=$win_lo
echo "range_window_lo_v = $win_lo"
echo "range_window_hi_v = $win_hi"
echo "range_read_lo_v = $rd_lo"
echo "range_read_hi_v = $rd_hi"
.endc
.end
