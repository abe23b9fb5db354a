MADCAP whole column with its controller, trim then a 16-pixel pattern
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
.param first={115.5*tclk} settle={62.5n}

vdd vdd 0 {vdd}
iref vdd iref_src 1u
rref iref_src iref 1k

* clock and reset through the source impedance
vclk  clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk  clk_src clk 1k
vrst  rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst  rst_src rst_n 1k

* row selects, changed inside each boundary clock
vsel0  sel0_src 0 pulse(0 {vdd} {first+0*row+30n} {edge} {edge} {row-edge} {100*row})
vsel1  sel1_src 0 pulse(0 {vdd} {first+1*row+30n} {edge} {edge} {row-edge} {100*row})
vsel2  sel2_src 0 pulse(0 {vdd} {first+2*row+30n} {edge} {edge} {row-edge} {100*row})
vsel3  sel3_src 0 pulse(0 {vdd} {first+3*row+30n} {edge} {edge} {row-edge} {100*row})
vsel4  sel4_src 0 pulse(0 {vdd} {first+4*row+30n} {edge} {edge} {row-edge} {100*row})
vsel5  sel5_src 0 pulse(0 {vdd} {first+5*row+30n} {edge} {edge} {row-edge} {100*row})
vsel6  sel6_src 0 pulse(0 {vdd} {first+6*row+30n} {edge} {edge} {row-edge} {100*row})
vsel7  sel7_src 0 pulse(0 {vdd} {first+7*row+30n} {edge} {edge} {row-edge} {100*row})
vsel8  sel8_src 0 pulse(0 {vdd} {first+8*row+30n} {edge} {edge} {row-edge} {100*row})
vsel9  sel9_src 0 pulse(0 {vdd} {first+9*row+30n} {edge} {edge} {row-edge} {100*row})
vsel10 sel10_src 0 pulse(0 {vdd} {first+10*row+30n} {edge} {edge} {row-edge} {100*row})
vsel11 sel11_src 0 pulse(0 {vdd} {first+11*row+30n} {edge} {edge} {row-edge} {100*row})
vsel12 sel12_src 0 pulse(0 {vdd} {first+12*row+30n} {edge} {edge} {row-edge} {100*row})
vsel13 sel13_src 0 pulse(0 {vdd} {first+13*row+30n} {edge} {edge} {row-edge} {100*row})
vsel14 sel14_src 0 pulse(0 {vdd} {first+14*row+30n} {edge} {edge} {row-edge} {100*row})
vsel15 sel15_src 0 pulse(0 {vdd} {first+15*row+30n} {edge} {edge} {row-edge} {100*row})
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
* each bit is read at the next row boundary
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
.meas tran pixel_errors param='(bit0 > vdd/2 ? 0 : 1) + (bit1 > vdd/2 ? 1 : 0) + (bit2 > vdd/2 ? 1 : 0) + (bit3 > vdd/2 ? 0 : 1) + (bit4 > vdd/2 ? 1 : 0) + (bit5 > vdd/2 ? 0 : 1) + (bit6 > vdd/2 ? 0 : 1) + (bit7 > vdd/2 ? 1 : 0) + (bit8 > vdd/2 ? 0 : 1) + (bit9 > vdd/2 ? 0 : 1) + (bit10 > vdd/2 ? 1 : 0) + (bit11 > vdd/2 ? 1 : 0) + (bit12 > vdd/2 ? 0 : 1) + (bit13 > vdd/2 ? 1 : 0) + (bit14 > vdd/2 ? 1 : 0) + (bit15 > vdd/2 ? 0 : 1)'
.meas tran trimmed_code param='(code0_v > vdd/2 ? 1 : 0) + (code1_v > vdd/2 ? 2 : 0) + (code2_v > vdd/2 ? 4 : 0) + (code3_v > vdd/2 ? 8 : 0) + (code4_v > vdd/2 ? 16 : 0) + (code5_v > vdd/2 ? 32 : 0)'
.meas tran read_us param='(bit4_at - pre4_at)*1e6'
.meas tran supply_ua param='-supply_avg*1e6'
.meas tran row_start_error_ns param='(row_start_at - first)*1e9'

.save v(bit) v(row_start) v(trim_done) v(xdut.pre) i(vdd)
.save v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
.save v(xdut.xcolumn.col) v(xdut.xcolumn.vth) v(xdut.xcolumn.xcore.strobe_line)
.tran 2n {first+16*row+4*tclk} 0 10n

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
