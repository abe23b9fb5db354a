MADCAP reset in the share phase of a read row, select held high
* ------------------------------------------------------------
* reset_read.sp   Reset during a row read on the short column
* ------------------------------------------------------------

.include ../cells/column.spice
.include ../cells/madcap.spice

* ------------------------------------------------------------
* Timing
* ------------------------------------------------------------
* rst_n falls in clock 5 of the valley row (share) while sel1 stays
* high, and rises again two clocks later, before rising edge 139. The
* retrim then ends on edge 252, the second first-row boundary.
.param tclk=125n row={16*tclk} edge=1n release=300n
.param first={115.5*tclk} settle={62.5n}
.param reset_at={first+row+5.5*tclk} release2={first+row+7.5*tclk}
.param first2={252.5*tclk}

vdd vdd 0 {vdd}
iref vdd iref_src 1u
rref iref_src iref 1k

vclk  clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd}
+                   {reset_at} {vdd} {reset_at+edge} 0 {release2} 0 {release2+edge} {vdd})
rrst  rst_src rst_n 1k

* ridge row, then the valley row held through the reset and the retrim,
* then the ridge row again
vsel0 sel0_src 0 pwl(0 0 {first+30n} 0 {first+30n+edge} {vdd} {first+row+30n} {vdd}
+                    {first+row+30n+edge} 0 {first2+row+30n} 0 {first2+row+30n+edge} {vdd}
+                    {first2+2*row+30n} {vdd} {first2+2*row+30n+edge} 0)
vsel1 sel1_src 0 pwl(0 0 {first+row+30n} 0 {first+row+30n+edge} {vdd}
+                    {first2+row+30n} {vdd} {first2+row+30n+edge} 0)
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
cf0  plate0 0 43f
cf1  plate1 0 0.1f

xcol vdd 0 iref plate0 plate1 sel0 sel1
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit column_short
xctrl vdd 0 clk rst_n bit pre share amp fb strobe sel_rep row_en
+ code0 code1 code2 code3 code4 code5 trim_done row_start controller
cbit bit 0 5f

* ------------------------------------------------------------
* Measures
* ------------------------------------------------------------
* codes after the first trim and after the retrim. The replica can sit
* within a millivolt of a code boundary, so the two trims may differ by
* one code; the fault this guards against moves the threshold by ten.
.meas tran code0_a find v(code0) at={first+row}
.meas tran code1_a find v(code1) at={first+row}
.meas tran code2_a find v(code2) at={first+row}
.meas tran code3_a find v(code3) at={first+row}
.meas tran code4_a find v(code4) at={first+row}
.meas tran code5_a find v(code5) at={first+row}
.meas tran code0_b find v(code0) at={first2+row}
.meas tran code1_b find v(code1) at={first2+row}
.meas tran code2_b find v(code2) at={first2+row}
.meas tran code3_b find v(code3) at={first2+row}
.meas tran code4_b find v(code4) at={first2+row}
.meas tran code5_b find v(code5) at={first2+row}

* replica level at the last decision of each trim
.meas tran replica_a find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=6
.meas tran replica_b find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=13

* the held pixel never joins the replica on the column line
.meas tran overlap_rep max par('min(v(xcol.xpair.s1), v(xcol.xpair.sr))') from={first} to={first2+2*row}
.meas tran row_en_trim max v(row_en) from={release2} to={first2-tclk}

* bits of the rows after the retrim
.meas tran bit_valley find v(bit) at={first2+row+settle}
.meas tran bit_ridge  find v(bit) at={first2+2*row+settle}
.meas tran trim_done_at when v(trim_done)={vdd/2} rise=2

.meas tran first_code param='(code0_a > vdd/2 ? 1 : 0) + (code1_a > vdd/2 ? 2 : 0) + (code2_a > vdd/2 ? 4 : 0) + (code3_a > vdd/2 ? 8 : 0) + (code4_a > vdd/2 ? 16 : 0) + (code5_a > vdd/2 ? 32 : 0)'
.meas tran retrim_code param='(code0_b > vdd/2 ? 1 : 0) + (code1_b > vdd/2 ? 2 : 0) + (code2_b > vdd/2 ? 4 : 0) + (code3_b > vdd/2 ? 8 : 0) + (code4_b > vdd/2 ? 16 : 0) + (code5_b > vdd/2 ? 32 : 0)'
.meas tran replica_shift_mv param='1000*(replica_b - replica_a)'
.meas tran read_errors param='(bit_ridge > vdd/2 ? 0 : 1) + (bit_valley > vdd/2 ? 1 : 0)'
.meas tran failures param='(abs(first_code - retrim_code) <= 1 ? 0 : 1) + (overlap_rep > vdd/2 ? 1 : 0) + (row_en_trim > vdd/2 ? 1 : 0) + (abs(trim_done_at - first2) < 20n ? 0 : 1) + read_errors'

.save v(bit) v(trim_done) v(row_en) v(xcol.xpair.s1) v(xcol.xpair.sr) v(xcol.xpair.col) v(xcol.xpair.xcore.strobe_line)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 2n {first2+2*row+4*tclk} 0 10n

.end
