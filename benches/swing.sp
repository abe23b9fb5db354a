MADCAP swing at the comparator input in two frames, phases from the bench
* ------------------------------------------------------------
* swing.sp   Ridge and valley levels on the column line
* ------------------------------------------------------------

.include ../cells/column.spice

* ------------------------------------------------------------
* Row timing (8 MHz clock, 16 clocks a row)
* ------------------------------------------------------------
.param tclk=125n row={16*tclk} first={2*row} edge=1n
.param fb_on=0              fb_off={9*tclk}
.param pre_on={1.5*tclk}    pre_off={3*tclk}
.param share_on={3.5*tclk}  share_off={9.5*tclk}
.param amp_on={10*tclk}     amp_off={15.5*tclk}
.param strobe_on={15*tclk}   strobe_off={16*tclk}

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref_src 1u
rref iref_src iref 1k

* phase lines through the driver's own impedance
vpre   pre_src    0 pulse(0 {vdd} {first+pre_on}    {edge} {edge} {pre_off-pre_on-edge}     {row})
vshare share_src  0 pulse(0 {vdd} {first+share_on}  {edge} {edge} {share_off-share_on-edge} {row})
vamp   amp_src    0 pulse(0 {vdd} {first+amp_on}    {edge} {edge} {amp_off-amp_on-edge}     {row})
vfb    fb_src     0 pulse(0 {vdd} {first+fb_on}     {edge} {edge} {fb_off-fb_on-edge}       {row})
vstb   strobe_src 0 pulse(0 {vdd} {first+strobe_on} {edge} {edge} {strobe_off-strobe_on-edge} {row})
rpre   pre_src    pre    1k
rshare share_src  share  1k
ramp   amp_src    amp    1k
rfb    fb_src     fb     1k
rstb   strobe_src strobe 1k

* row selects: pixels 0 to 3, the replica and pixels 4 to 14 make a
* frame, and pixels 0 to 3 are read again in the next one
.param frame={16*row}
vsel0  sel0_src  0 pulse(0 {vdd} {first+0*row+10n} {edge} {edge} {row-edge} {frame})
vsel1  sel1_src  0 pulse(0 {vdd} {first+1*row+10n} {edge} {edge} {row-edge} {frame})
vsel2  sel2_src  0 pulse(0 {vdd} {first+2*row+10n} {edge} {edge} {row-edge} {frame})
vsel3  sel3_src  0 pulse(0 {vdd} {first+3*row+10n} {edge} {edge} {row-edge} {frame})
vrep   rep_src   0 pulse(0 {vdd} {first+4*row+10n} {edge} {edge} {row-edge} {100*row})
vsel4  sel4_src  0 pulse(0 {vdd} {first+5*row+10n} {edge} {edge} {row-edge} {100*row})
vsel5  sel5_src  0 pulse(0 {vdd} {first+6*row+10n} {edge} {edge} {row-edge} {100*row})
vsel6  sel6_src  0 pulse(0 {vdd} {first+7*row+10n} {edge} {edge} {row-edge} {100*row})
vsel7  sel7_src  0 pulse(0 {vdd} {first+8*row+10n} {edge} {edge} {row-edge} {100*row})
vsel8  sel8_src  0 pulse(0 {vdd} {first+9*row+10n} {edge} {edge} {row-edge} {100*row})
vsel9  sel9_src  0 pulse(0 {vdd} {first+10*row+10n} {edge} {edge} {row-edge} {100*row})
vsel10 sel10_src 0 pulse(0 {vdd} {first+11*row+10n} {edge} {edge} {row-edge} {100*row})
vsel11 sel11_src 0 pulse(0 {vdd} {first+12*row+10n} {edge} {edge} {row-edge} {100*row})
vsel12 sel12_src 0 pulse(0 {vdd} {first+13*row+10n} {edge} {edge} {row-edge} {100*row})
vsel13 sel13_src 0 pulse(0 {vdd} {first+14*row+10n} {edge} {edge} {row-edge} {100*row})
vsel14 sel14_src 0 pulse(0 {vdd} {first+15*row+10n} {edge} {edge} {row-edge} {100*row})
rsel0  sel0_src  sel0    1k
rsel1  sel1_src  sel1    1k
rsel2  sel2_src  sel2    1k
rsel3  sel3_src  sel3    1k
rrep   rep_src   sel_rep 1k
rsel4  sel4_src  sel4    1k
rsel5  sel5_src  sel5    1k
rsel6  sel6_src  sel6    1k
rsel7  sel7_src  sel7    1k
rsel8  sel8_src  sel8    1k
rsel9  sel9_src  sel9    1k
rsel10 sel10_src sel10   1k
rsel11 sel11_src sel11   1k
rsel12 sel12_src sel12   1k
rsel13 sel13_src sel13   1k
rsel14 sel14_src sel14   1k
ven    en_src    0 {vdd}
ren    en_src    row_en  1k

* threshold code 48, held
vcode  code_hi   0 {vdd}
rcode4 code_hi   code4   1k
rcode5 code_hi   code5   1k
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k

* fingers: ridge, valley, ridge, valley, then valleys
cf0  plate0  0 43f
cf1  plate1  0 0.1f
cf2  plate2  0 43f
cf3  plate3  0 0.1f
cf4  plate4  0 0.1f
cf5  plate5  0 0.1f
cf6  plate6  0 0.1f
cf7  plate7  0 0.1f
cf8  plate8  0 0.1f
cf9  plate9  0 0.1f
cf10 plate10 0 0.1f
cf11 plate11 0 0.1f
cf12 plate12 0 0.1f
cf13 plate13 0 0.1f
cf14 plate14 0 0.1f
cf15 plate15 0 0.1f

* pixel 15 stays idle
rsel15 sel15 0 1k

xdut vdd 0 iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit column

* ------------------------------------------------------------
* Levels at each decision
* ------------------------------------------------------------
.meas tran ridge0_v   find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=1
.meas tran valley1_v  find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=2
.meas tran ridge2_v   find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=3
.meas tran valley3_v  find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=4
.meas tran replica_v  find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=5
.meas tran ridge0_2_v   find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=17
.meas tran valley1_2_v  find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=18
.meas tran ridge2_2_v   find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=19
.meas tran valley3_2_v  find v(xdut.col) when v(xdut.xcore.strobe_line)={vdd/2} rise=20
.meas tran valley_share_p find v(plate1) at={first+row+share_off-5n}
.meas tran vpre_v     find v(xdut.vpre) at={first+row+share_off-5n}
.meas tran vth_v      find v(xdut.vth) at={first+row+share_off-5n}
.meas tran bit_ridge  find v(bit) at={first+row+tclk/2}
.meas tran bit_valley find v(xdut.xcore.bit_int) at={first+2*row-2n}

.save v(vdd) v(xdut.col) v(xdut.xcore.strobe_line) v(plate1) v(xdut.vpre) v(xdut.vth) v(bit) v(xdut.xcore.bit_int)
.tran 2n {first+frame+4*row} 0 10n

.control
set num_threads=1
run
let half = 0.5*vecmax(v(vdd))
meas tran ridge_level   find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=1
meas tran valley_level  find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=2
meas tran replica_level find v(xdut.col) when v(xdut.xcore.strobe_line)=$&half rise=5
let replica_mid_mv = 1000*(replica_level - (ridge_level + valley_level)/2)
echo "replica_mid_mv = $&replica_mid_mv"
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(xdut.col) v(xdut.xcore.strobe_line)
rusage time
* batch mode would run the .tran line once more after this block
quit
.endc
.end
