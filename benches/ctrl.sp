MADCAP controller through d_cosim with a scripted column
* ------------------------------------------------------------
* ctrl.sp   Controller sequence, trim and reset in ngspice
* ------------------------------------------------------------

.include $ROOT/cells/madcap.spice

* ------------------------------------------------------------
* Schedule
* ------------------------------------------------------------
* Rising clock edge k crosses mid-supply at tk(k). After a reset release
* just before edge k1, two synchroniser clocks and the 16-clock bias wait
* pass and the trim decides on edges k1 + 33 + 16 j. Read rows then start
* on edge k1 + 113 + 16 r, so reset2 falls in slot 5 of row 5 (share).
.param tclk       = 125n
.param tedge      = 63n
.func  tk(k)      {tedge + k*tclk}
.param release1   = 1000n
.param decide1    = 41
.param reset2     = 25850n
.param release2   = 26100n
.param decide2    = 242
.param tstop      = 46u
.param trow2      = {tk(153)}
.param tcode1     = 17u
.param tcode2     = 42u

* ------------------------------------------------------------
* Scripted comparator
* ------------------------------------------------------------
* The column answers 1 while the DAC code is above the replica level.
.param level      = 37
.param trial0     = 32
.param answer0    = {trial0 > level ? 1 : 0}
.param trial1     = {trial0 - 32*answer0 + 16}
.param answer1    = {trial1 > level ? 1 : 0}
.param trial2     = {trial1 - 16*answer1 + 8}
.param answer2    = {trial2 > level ? 1 : 0}
.param trial3     = {trial2 - 8*answer2 + 4}
.param answer3    = {trial3 > level ? 1 : 0}
.param trial4     = {trial3 - 4*answer3 + 2}
.param answer4    = {trial4 > level ? 1 : 0}
.param trial5     = {trial4 - 2*answer4 + 1}
.param answer5    = {trial5 > level ? 1 : 0}

* ------------------------------------------------------------
* Stand-in column
* ------------------------------------------------------------
.subckt column vdd vss iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit

* Gate and wire loads of the real column
cload_pre      pre      vss 60f
cload_share    share    vss 60f
cload_amp      amp      vss 60f
* 90 fF of wire and 17 pixel-gate nand2 inputs of 2.3 fF
cload_fb       fb       vss 130f
cload_row_en   row_en   vss 60f
cload_strobe   strobe   vss 20f
cload_sel_rep  sel_rep  vss 10f
cload_code0    code0    vss 50f
cload_code1    code1    vss 50f
cload_code2    code2    vss 50f
cload_code3    code3    vss 50f
cload_code4    code4    vss 50f
cload_code5    code5    vss 50f

* Each answer is held from mid-row before its decision edge to mid-row after it.
vanswer answer vss PWL(0 0
+ {tk(decide1-8+16*0)}     0                {tk(decide1-8+16*0)+1n}      {vdd*answer0}
+ {tk(decide1-8+16*1)}     {vdd*answer0}    {tk(decide1-8+16*1)+1n}      {vdd*answer1}
+ {tk(decide1-8+16*2)}     {vdd*answer1}    {tk(decide1-8+16*2)+1n}      {vdd*answer2}
+ {tk(decide1-8+16*3)}     {vdd*answer2}    {tk(decide1-8+16*3)+1n}      {vdd*answer3}
+ {tk(decide1-8+16*4)}     {vdd*answer3}    {tk(decide1-8+16*4)+1n}      {vdd*answer4}
+ {tk(decide1-8+16*5)}     {vdd*answer4}    {tk(decide1-8+16*5)+1n}      {vdd*answer5}
+ {tk(decide1+88)}         {vdd*answer5}    {tk(decide1+88)+1n}          0
+ {tk(decide2-8+16*0)}     0                {tk(decide2-8+16*0)+1n}      {vdd*answer0}
+ {tk(decide2-8+16*1)}     {vdd*answer0}    {tk(decide2-8+16*1)+1n}      {vdd*answer1}
+ {tk(decide2-8+16*2)}     {vdd*answer1}    {tk(decide2-8+16*2)+1n}      {vdd*answer2}
+ {tk(decide2-8+16*3)}     {vdd*answer2}    {tk(decide2-8+16*3)+1n}      {vdd*answer3}
+ {tk(decide2-8+16*4)}     {vdd*answer3}    {tk(decide2-8+16*4)+1n}      {vdd*answer4}
+ {tk(decide2-8+16*5)}     {vdd*answer4}    {tk(decide2-8+16*5)+1n}      {vdd*answer5}
+ {tk(decide2+88)}         {vdd*answer5}    {tk(decide2+88)+1n}          0
+ )
ranswer answer answer_in 1k
canswer answer_in vss 5f
xanswer answer_in vss vss vdd vdd bit sky130_fd_sc_hd__buf_2
.ends column

* ------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------
vdd     vdd      0 {vdd}
vclk    clk_src  0 PULSE(0 {vdd} 62.5n 1n 1n 61.5n {tclk})
rclk    clk_src  clk 1k
cclk    clk      0 5f
vrst    rst_src  0 PWL(0 0 {release1} 0 {release1+1n} {vdd}
+                   {reset2} {vdd} {reset2+1n} 0 {release2} 0 {release2+1n} {vdd})
rrst    rst_src  rst_n 1k
crst    rst_n    0 5f

* ------------------------------------------------------------
* Device under test
* ------------------------------------------------------------
xdut vdd 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clk rst_n bit trim_done row_start
+ madcap
cbit       bit       0 10f
ctrim_done trim_done 0 10f
crow_start row_start 0 10f

* ------------------------------------------------------------
* Analysis
* ------------------------------------------------------------
.save v(rst_n) v(trim_done) v(row_start)
+ v(xdut.pre) v(xdut.share) v(xdut.amp) v(xdut.fb) v(xdut.strobe) v(xdut.row_en) v(xdut.sel_rep)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
.tran 0.1n {tstop} 0 5n

* Trim
.meas tran trim_done_t  WHEN v(trim_done)={vdd/2} RISE=1
.meas tran code_bit0    FIND v(xdut.code0) AT={tcode1}
.meas tran code_bit1    FIND v(xdut.code1) AT={tcode1}
.meas tran code_bit2    FIND v(xdut.code2) AT={tcode1}
.meas tran code_bit3    FIND v(xdut.code3) AT={tcode1}
.meas tran code_bit4    FIND v(xdut.code4) AT={tcode1}
.meas tran code_bit5    FIND v(xdut.code5) AT={tcode1}
.meas tran row_en_trim  MAX v(xdut.row_en) FROM=0 TO={tk(decide1+79)}
.meas tran fb_bias      MAX v(xdut.fb) FROM=0 TO={tk(decide1-16)}
.meas tran sel_rep_read MAX v(xdut.sel_rep) FROM={tcode1} TO={reset2}

* Row timing in row 2 after the trim
.meas tran row_t        TRIG v(row_start) VAL={vdd/2}   RISE=1 TD={trow2-1u}
+                       TARG v(row_start) VAL={vdd/2}   RISE=2 TD={trow2-1u}
.meas tran pre_t        TRIG v(xdut.pre) VAL={vdd/2}    RISE=1 TD={trow2+10n}
+                       TARG v(xdut.pre) VAL={vdd/2}    FALL=1 TD={trow2+10n}
.meas tran share_t      TRIG v(xdut.share) VAL={vdd/2}  RISE=1 TD={trow2+10n}
+                       TARG v(xdut.share) VAL={vdd/2}  FALL=1 TD={trow2+10n}
.meas tran amp_t        TRIG v(xdut.amp) VAL={vdd/2}    RISE=1 TD={trow2+10n}
+                       TARG v(xdut.amp) VAL={vdd/2}    FALL=1 TD={trow2+10n}
.meas tran fb_t         TRIG v(xdut.fb) VAL={vdd/2}     RISE=1 TD={trow2-10n}
+                       TARG v(xdut.fb) VAL={vdd/2}     FALL=1 TD={trow2-10n}
.meas tran fb_pre_t     TRIG v(xdut.fb) VAL={vdd/2}     RISE=1 TD={trow2-10n}
+                       TARG v(xdut.pre) VAL={vdd/2}    RISE=1 TD={trow2-10n}
.meas tran share_fb_t   TRIG v(xdut.share) VAL={vdd/2}  RISE=1 TD={trow2+10n}
+                       TARG v(xdut.fb) VAL={vdd/2}     FALL=1 TD={trow2+10n}
.meas tran fb_share_t   TRIG v(xdut.fb) VAL={vdd/2}     FALL=1 TD={trow2+10n}
+                       TARG v(xdut.share) VAL={vdd/2}  FALL=1 TD={trow2+10n}
.meas tran pre_share_t  TRIG v(xdut.pre) VAL={vdd/2}    FALL=1 TD={trow2+10n}
+                       TARG v(xdut.share) VAL={vdd/2}  RISE=1 TD={trow2+10n}
.meas tran share_amp_t  TRIG v(xdut.share) VAL={vdd/2}  FALL=1 TD={trow2+10n}
+                       TARG v(xdut.amp) VAL={vdd/2}    RISE=1 TD={trow2+10n}
.meas tran amp_fb_t     TRIG v(xdut.amp) VAL={vdd/2}    FALL=1 TD={trow2+10n}
+                       TARG v(xdut.fb) VAL={vdd/2}     RISE=1 TD={trow2+10n}
.meas tran amp_pre_t    TRIG v(xdut.amp) VAL={vdd/2}    FALL=1 TD={trow2+10n}
+                       TARG v(xdut.pre) VAL={vdd/2}    RISE=2 TD={trow2+10n}
.meas tran strobe_t     TRIG v(xdut.strobe) VAL={vdd/2} RISE=1 TD={trow2+10n}
+                       TARG v(xdut.amp) VAL={vdd/2}    FALL=1 TD={trow2+10n}

* Reset in row 5 and the second trim
.meas tran share_reset  FIND v(xdut.share) AT={reset2}
.meas tran row_en_reset FIND v(xdut.row_en) AT={reset2}
.meas tran row_en_off_t TRIG v(rst_n) VAL={vdd/2}       FALL=1 TD={reset2-10n}
+                       TARG v(xdut.row_en) VAL={vdd/2} FALL=1 TD={reset2-10n}
.meas tran row_en_max   MAX v(xdut.row_en) FROM={reset2+2n} TO={tk(decide2+80)}
.meas tran retrim_t     WHEN v(trim_done)={vdd/2} RISE=1 TD={release2}
.meas tran code2_bit0   FIND v(xdut.code0) AT={tcode2}
.meas tran code2_bit1   FIND v(xdut.code1) AT={tcode2}
.meas tran code2_bit2   FIND v(xdut.code2) AT={tcode2}
.meas tran code2_bit3   FIND v(xdut.code3) AT={tcode2}
.meas tran code2_bit4   FIND v(xdut.code4) AT={tcode2}
.meas tran code2_bit5   FIND v(xdut.code5) AT={tcode2}

* Figures
.meas tran code             param='floor((code_bit0 + 2*code_bit1 + 4*code_bit2 + 8*code_bit3 + 16*code_bit4 + 32*code_bit5)/vdd + 0.5)'
.meas tran code_after_reset param='floor((code2_bit0 + 2*code2_bit1 + 4*code2_bit2 + 8*code2_bit3 + 16*code2_bit4 + 32*code2_bit5)/vdd + 0.5)'
.meas tran trim_done_us     param='trim_done_t*1e6'
.meas tran retrim_done_us   param='retrim_t*1e6'
.meas tran row_period_ns    param='row_t*1e9'
.meas tran pre_ns           param='pre_t*1e9'
.meas tran share_ns         param='share_t*1e9'
.meas tran amp_ns           param='amp_t*1e9'
.meas tran fb_ns            param='fb_t*1e9'
.meas tran gap_amp_fb_ns    param='amp_fb_t*1e9'
.meas tran gap_fb_pre_ns    param='fb_pre_t*1e9'
.meas tran gap_share_fb_ns  param='share_fb_t*1e9'
.meas tran gap_fb_share_ns  param='fb_share_t*1e9'
.meas tran gap_pre_share_ns param='pre_share_t*1e9'
.meas tran gap_share_amp_ns param='share_amp_t*1e9'
.meas tran gap_amp_pre_ns   param='amp_pre_t*1e9'
.meas tran strobe_lead_ns   param='strobe_t*1e9'
.meas tran row_en_off_ns    param='row_en_off_t*1e9'
.meas tran row_en_trim_mv   param='row_en_trim*1e3'
.meas tran fb_bias_mv       param='fb_bias*1e3'
.meas tran sel_rep_read_mv  param='sel_rep_read*1e3'
.meas tran row_en_reset_mv  param='row_en_max*1e3'
.meas tran dr10_ok          param='(share_reset > vdd/2)*(row_en_reset > vdd/2)*(row_en_max < 0.1*vdd)*(abs(code_after_reset - code) < 0.5)'

.end
