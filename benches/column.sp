MADCAP whole column with its controller, trim then a 16-pixel pattern read twice
* ------------------------------------------------------------
* column.sp   Trimmed column reading a ridge and valley pattern
* ------------------------------------------------------------

.include ../cells/column.spice
.include ../cells/madcap.spice

* ------------------------------------------------------------
* Timing
* ------------------------------------------------------------
* Rising clock edges fall at (k + 0.5) tclk. The controller leaves reset
* two edges after rst_n rises, spends 16 clocks waiting for the bias and
* 96 on the trim, so the first row boundary is edge 115.
.param tclk=125n row={16*tclk} edge=1n release=300n
.param first={115.5*tclk} settle={62.5n} frame={16*row}

vdd vdd 0 {vdd}
iref vdd iref_src 1u
rref iref_src iref 1k

* clock and reset through the source impedance
vclk  clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst  rst_src rst_n 1k

* row selects, changed inside each boundary clock, two frames
vsel0  sel0_src 0 pulse(0 {vdd} {first+0*row+30n} {edge} {edge} {row-edge} {frame})
vsel1  sel1_src 0 pulse(0 {vdd} {first+1*row+30n} {edge} {edge} {row-edge} {frame})
vsel2  sel2_src 0 pulse(0 {vdd} {first+2*row+30n} {edge} {edge} {row-edge} {frame})
vsel3  sel3_src 0 pulse(0 {vdd} {first+3*row+30n} {edge} {edge} {row-edge} {frame})
vsel4  sel4_src 0 pulse(0 {vdd} {first+4*row+30n} {edge} {edge} {row-edge} {frame})
vsel5  sel5_src 0 pulse(0 {vdd} {first+5*row+30n} {edge} {edge} {row-edge} {frame})
vsel6  sel6_src 0 pulse(0 {vdd} {first+6*row+30n} {edge} {edge} {row-edge} {frame})
vsel7  sel7_src 0 pulse(0 {vdd} {first+7*row+30n} {edge} {edge} {row-edge} {frame})
vsel8  sel8_src 0 pulse(0 {vdd} {first+8*row+30n} {edge} {edge} {row-edge} {frame})
vsel9  sel9_src 0 pulse(0 {vdd} {first+9*row+30n} {edge} {edge} {row-edge} {frame})
vsel10 sel10_src 0 pulse(0 {vdd} {first+10*row+30n} {edge} {edge} {row-edge} {frame})
vsel11 sel11_src 0 pulse(0 {vdd} {first+11*row+30n} {edge} {edge} {row-edge} {frame})
vsel12 sel12_src 0 pulse(0 {vdd} {first+12*row+30n} {edge} {edge} {row-edge} {frame})
vsel13 sel13_src 0 pulse(0 {vdd} {first+13*row+30n} {edge} {edge} {row-edge} {frame})
vsel14 sel14_src 0 pulse(0 {vdd} {first+14*row+30n} {edge} {edge} {row-edge} {frame})
vsel15 sel15_src 0 pulse(0 {vdd} {first+15*row+30n} {edge} {edge} {row-edge} {frame})
rsel0  sel0_src sel0 1k
rsel1  sel1_src sel1 1k
rsel2  sel2_src sel2 1k
rsel3  sel3_src sel3 1k
rsel4  sel4_src sel4 1k
rsel5  sel5_src sel5 1k
rsel6  sel6_src sel6 1k
rsel7  sel7_src sel7 1k
rsel8  sel8_src sel8 1k
rsel9  sel9_src sel9 1k
rsel10 sel10_src sel10 1k
rsel11 sel11_src sel11 1k
rsel12 sel12_src sel12 1k
rsel13 sel13_src sel13 1k
rsel14 sel14_src sel14 1k
rsel15 sel15_src sel15 1k

* fingers, pixel 0 first: rvvrvrrvrrvvrvvr
cf0  plate0 0 43f
cf1  plate1 0 0.1f
cf2  plate2 0 0.1f
cf3  plate3 0 43f
cf4  plate4 0 0.1f
cf5  plate5 0 43f
cf6  plate6 0 43f
cf7  plate7 0 0.1f
cf8  plate8 0 43f
cf9  plate9 0 43f
cf10 plate10 0 0.1f
cf11 plate11 0 0.1f
cf12 plate12 0 43f
cf13 plate13 0 0.1f
cf14 plate14 0 0.1f
cf15 plate15 0 43f

xdut vdd 0 iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ clk rst_n bit trim_done row_start madcap
cbit bit 0 5f

* ------------------------------------------------------------
* Measures
* ------------------------------------------------------------
* each bit is read at the next row boundary, frame 1 then frame 2
.meas tran bit0 find v(bit) at={first+1*row+settle}
.meas tran bit1 find v(bit) at={first+2*row+settle}
.meas tran bit2 find v(bit) at={first+3*row+settle}
.meas tran bit3 find v(bit) at={first+4*row+settle}
.meas tran bit4 find v(bit) at={first+5*row+settle}
.meas tran bit5 find v(bit) at={first+6*row+settle}
.meas tran bit6 find v(bit) at={first+7*row+settle}
.meas tran bit7 find v(bit) at={first+8*row+settle}
.meas tran bit8 find v(bit) at={first+9*row+settle}
.meas tran bit9 find v(bit) at={first+10*row+settle}
.meas tran bit10 find v(bit) at={first+11*row+settle}
.meas tran bit11 find v(bit) at={first+12*row+settle}
.meas tran bit12 find v(bit) at={first+13*row+settle}
.meas tran bit13 find v(bit) at={first+14*row+settle}
.meas tran bit14 find v(bit) at={first+15*row+settle}
.meas tran bit15 find v(bit) at={first+16*row+settle}
.meas tran bit0_2 find v(bit) at={first+17*row+settle}
.meas tran bit1_2 find v(bit) at={first+18*row+settle}
.meas tran bit2_2 find v(bit) at={first+19*row+settle}
.meas tran bit3_2 find v(bit) at={first+20*row+settle}
.meas tran bit4_2 find v(bit) at={first+21*row+settle}
.meas tran bit5_2 find v(bit) at={first+22*row+settle}
.meas tran bit6_2 find v(bit) at={first+23*row+settle}
.meas tran bit7_2 find v(bit) at={first+24*row+settle}
.meas tran bit8_2 find v(bit) at={first+25*row+settle}
.meas tran bit9_2 find v(bit) at={first+26*row+settle}
.meas tran bit10_2 find v(bit) at={first+27*row+settle}
.meas tran bit11_2 find v(bit) at={first+28*row+settle}
.meas tran bit12_2 find v(bit) at={first+29*row+settle}
.meas tran bit13_2 find v(bit) at={first+30*row+settle}
.meas tran bit14_2 find v(bit) at={first+31*row+settle}
.meas tran bit15_2 find v(bit) at={first+32*row+settle}

* column line at each decision, after the six trim reads
.meas tran level0 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=7
.meas tran level1 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=8
.meas tran level2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=9
.meas tran level3 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=10
.meas tran level4 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=11
.meas tran level5 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=12
.meas tran level6 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=13
.meas tran level7 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=14
.meas tran level8 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=15
.meas tran level9 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=16
.meas tran level10 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=17
.meas tran level11 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=18
.meas tran level12 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=19
.meas tran level13 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=20
.meas tran level14 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=21
.meas tran level15 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=22
.meas tran level0_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=23
.meas tran level1_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=24
.meas tran level2_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=25
.meas tran level3_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=26
.meas tran level4_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=27
.meas tran level5_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=28
.meas tran level6_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=29
.meas tran level7_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=30
.meas tran level8_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=31
.meas tran level9_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=32
.meas tran level10_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=33
.meas tran level11_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=34
.meas tran level12_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=35
.meas tran level13_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=36
.meas tran level14_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=37
.meas tran level15_2 find v(xdut.xcolumn.col) when v(xdut.xcolumn.xcore.strobe_line)={vdd/2} rise=38
.meas tran row_start_at when v(row_start)={vdd/2} rise=7
.meas tran trim_done_at when v(trim_done)={vdd/2} rise=1
.meas tran code0_v find v(xdut.code0) at={first+16*row}
.meas tran code1_v find v(xdut.code1) at={first+16*row}
.meas tran code2_v find v(xdut.code2) at={first+16*row}
.meas tran code3_v find v(xdut.code3) at={first+16*row}
.meas tran code4_v find v(xdut.code4) at={first+16*row}
.meas tran code5_v find v(xdut.code5) at={first+16*row}
* row read time at a row whose bit falls (ridge to valley: pixel 3 to 4)
.meas tran pre4_at when v(xdut.pre)={vdd/2} rise=1 from={first+4*row}
.meas tran bit4_at when v(bit)={vdd/2} fall=1 from={first+4*row}
* supply current over one row cycle, bench current included
.meas tran supply_avg avg i(vdd) from={first+8*row} to={first+9*row}

* derived figures
.meas tran pixel_errors_1 param='(bit0 > vdd/2 ? 0 : 1) + (bit1 > vdd/2 ? 1 : 0) + (bit2 > vdd/2 ? 1 : 0) + (bit3 > vdd/2 ? 0 : 1) + (bit4 > vdd/2 ? 1 : 0) + (bit5 > vdd/2 ? 0 : 1) + (bit6 > vdd/2 ? 0 : 1) + (bit7 > vdd/2 ? 1 : 0) + (bit8 > vdd/2 ? 0 : 1) + (bit9 > vdd/2 ? 0 : 1) + (bit10 > vdd/2 ? 1 : 0) + (bit11 > vdd/2 ? 1 : 0) + (bit12 > vdd/2 ? 0 : 1) + (bit13 > vdd/2 ? 1 : 0) + (bit14 > vdd/2 ? 1 : 0) + (bit15 > vdd/2 ? 0 : 1)'
.meas tran pixel_errors_2 param='(bit0_2 > vdd/2 ? 0 : 1) + (bit1_2 > vdd/2 ? 1 : 0) + (bit2_2 > vdd/2 ? 1 : 0) + (bit3_2 > vdd/2 ? 0 : 1) + (bit4_2 > vdd/2 ? 1 : 0) + (bit5_2 > vdd/2 ? 0 : 1) + (bit6_2 > vdd/2 ? 0 : 1) + (bit7_2 > vdd/2 ? 1 : 0) + (bit8_2 > vdd/2 ? 0 : 1) + (bit9_2 > vdd/2 ? 0 : 1) + (bit10_2 > vdd/2 ? 1 : 0) + (bit11_2 > vdd/2 ? 1 : 0) + (bit12_2 > vdd/2 ? 0 : 1) + (bit13_2 > vdd/2 ? 1 : 0) + (bit14_2 > vdd/2 ? 1 : 0) + (bit15_2 > vdd/2 ? 0 : 1)'
.meas tran pixel_errors param='pixel_errors_1 + pixel_errors_2'
.meas tran swing1_mv param='1000*(min(min(min(min(min(min(min(level1, level2), level4), level7), level10), level11), level13), level14) - max(max(max(max(max(max(max(level0, level3), level5), level6), level8), level9), level12), level15))'
.meas tran swing2_mv param='1000*(min(min(min(min(min(min(min(level1_2, level2_2), level4_2), level7_2), level10_2), level11_2), level13_2), level14_2) - max(max(max(max(max(max(max(level0_2, level3_2), level5_2), level6_2), level8_2), level9_2), level12_2), level15_2))'
.meas tran vth_v find v(xdut.xcolumn.vth) at={first+frame}
.meas tran margin1_mv param='1000*min(min(min(min(min(min(min(min(level1, level2), level4), level7), level10), level11), level13), level14) - vth_v, vth_v - max(max(max(max(max(max(max(level0, level3), level5), level6), level8), level9), level12), level15))'
.meas tran margin2_mv param='1000*min(min(min(min(min(min(min(min(level1_2, level2_2), level4_2), level7_2), level10_2), level11_2), level13_2), level14_2) - vth_v, vth_v - max(max(max(max(max(max(max(level0_2, level3_2), level5_2), level6_2), level8_2), level9_2), level12_2), level15_2))'
.meas tran repeat_shift_mv param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(level0_2 - level0), abs(level1_2 - level1)), abs(level2_2 - level2)), abs(level3_2 - level3)), abs(level4_2 - level4)), abs(level5_2 - level5)), abs(level6_2 - level6)), abs(level7_2 - level7)), abs(level8_2 - level8)), abs(level9_2 - level9)), abs(level10_2 - level10)), abs(level11_2 - level11)), abs(level12_2 - level12)), abs(level13_2 - level13)), abs(level14_2 - level14)), abs(level15_2 - level15))'
.meas tran trimmed_code param='(code0_v > vdd/2 ? 1 : 0) + (code1_v > vdd/2 ? 2 : 0) + (code2_v > vdd/2 ? 4 : 0) + (code3_v > vdd/2 ? 8 : 0) + (code4_v > vdd/2 ? 16 : 0) + (code5_v > vdd/2 ? 32 : 0)'
.meas tran read_us param='(bit4_at - pre4_at)*1e6'
.meas tran supply_ua param='-supply_avg*1e6'
.meas tran row_start_error_ns param='(row_start_at - first)*1e9'

.save v(bit) v(row_start) v(trim_done) v(xdut.pre) i(vdd)
.save v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
.save v(xdut.xcolumn.col) v(xdut.xcolumn.vth) v(xdut.xcolumn.xcore.strobe_line)
.tran 2n {first+2*frame+4*tclk} 0 10n

* column line and threshold through the trim and the pattern, for the datasheet
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(xdut.xcolumn.col) v(xdut.xcolumn.vth) v(xdut.xcolumn.xcore.strobe_line) v(bit)
rusage time
* batch mode would run the .tran line once more after this block
quit
.endc

.end
