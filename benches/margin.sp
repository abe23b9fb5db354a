MADCAP trim margin on the short column, trim then a ridge and a valley read in two frames
* ------------------------------------------------------------
* margin.sp   Trimmed threshold against ridge and valley levels
* ------------------------------------------------------------

.include ../cells/column.spice
.include ../cells/madcap.spice

* ------------------------------------------------------------
* Timing, as in the column deck
* ------------------------------------------------------------
.param tclk=125n row={16*tclk} edge=1n release=300n
.param first={115.5*tclk} settle={62.5n} frame={16*row}

vdd vdd 0 {vdd}
iref vdd iref_src 1u
rref iref_src iref 1k

vclk  clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst  rst_src rst_n 1k

* pixel 0 holds a ridge, pixel 1 a valley, each read again in the next
* frame, 16 rows later; the short column selects neither in between
vsel0 sel0_src 0 pulse(0 {vdd} {first+30n} {edge} {edge} {row-edge} {frame})
vsel1 sel1_src 0 pulse(0 {vdd} {first+row+30n} {edge} {edge} {row-edge} {frame})
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
cf0  plate0 0 43f
cf1  plate1 0 0.1f

* short column and the controller
xcol vdd 0 iref plate0 plate1 sel0 sel1
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit column_short
xctrl vdd 0 clk rst_n bit pre share amp fb strobe sel_rep row_en
+ code0 code1 code2 code3 code4 code5 trim_done row_start controller
cbit bit 0 5f

* ------------------------------------------------------------
* Measures
* ------------------------------------------------------------
* The threshold is where this sample's own comparator toggles at the held
* code. The trim brackets it between the replica level less one LSB and
* the replica level, so each side is taken at its worst end.
.meas tran replica_v find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=6
.meas tran ridge_v   find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=7
.meas tran valley_v  find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=8
.meas tran ridge2_v  find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=23
.meas tran valley2_v find v(xcol.xpair.col) when v(xcol.xpair.xcore.strobe_line)={vdd/2} rise=24
.meas tran bit_ridge   find v(bit) at={first+row+settle}
.meas tran bit_valley  find v(bit) at={first+2*row+settle}
.meas tran bit_ridge2  find v(bit) at={first+frame+row+settle}
.meas tran bit_valley2 find v(bit) at={first+frame+2*row+settle}
.meas tran code0_v find v(code0) at={first+2*row}
.meas tran code1_v find v(code1) at={first+2*row}
.meas tran code2_v find v(code2) at={first+2*row}
.meas tran code3_v find v(code3) at={first+2*row}
.meas tran code4_v find v(code4) at={first+2*row}
.meas tran code5_v find v(code5) at={first+2*row}

.meas tran read_errors param='(bit_ridge > vdd/2 ? 0 : 1) + (bit_valley > vdd/2 ? 1 : 0) + (bit_ridge2 > vdd/2 ? 0 : 1) + (bit_valley2 > vdd/2 ? 1 : 0)'
.meas tran trimmed_code param='(code0_v > vdd/2 ? 1 : 0) + (code1_v > vdd/2 ? 2 : 0) + (code2_v > vdd/2 ? 4 : 0) + (code3_v > vdd/2 ? 8 : 0) + (code4_v > vdd/2 ? 16 : 0) + (code5_v > vdd/2 ? 32 : 0)'
.meas tran code_room param='min(trimmed_code, 63 - trimmed_code)'
.meas tran valley_side_mv param='1000*(min(valley_v, valley2_v) - replica_v)'
.meas tran ridge_side_mv  param='1000*(replica_v - vdd/126 - max(ridge_v, ridge2_v))'
.meas tran ridge_repeat_mv  param='1000*(ridge2_v - ridge_v)'
.meas tran valley_repeat_mv param='1000*(valley2_v - valley_v)'
* a wrong bit can never pass as margin
.meas tran trim_margin_mv param='read_errors > 0 ? min(min(valley_side_mv, ridge_side_mv), 0) : min(valley_side_mv, ridge_side_mv)'

.save v(bit) v(xcol.xpair.col) v(xcol.xpair.xcore.strobe_line)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.tran 2n {first+frame+2*row+4*tclk} 0 10n

.end
