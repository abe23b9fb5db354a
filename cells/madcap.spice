* ------------------------------------------------------------
* madcap.spice   Read-out column with its trim controller
* ------------------------------------------------------------

.subckt madcap vdd vss iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ clk rst_n bit trim_done row_start

xcolumn vdd vss iref
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ row_en pre share amp fb strobe sel_rep code0 code1 code2 code3 code4 code5 bit
+ column

xctrl vdd vss clk rst_n bit pre share amp fb strobe sel_rep row_en
+ code0 code1 code2 code3 code4 code5 trim_done row_start controller

.ends madcap

* ------------------------------------------------------------
* Controller with its input buffers and line drivers
* ------------------------------------------------------------
.subckt controller vdd vss clk rst_n bit pre share amp fb strobe sel_rep row_en
+ code0 code1 code2 code3 code4 code5 trim_done row_start

* ------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------
xin_rst_n      rst_n       vss vss vdd vdd rst_n_in  sky130_fd_sc_hd__buf_2
xin_bit        bit         vss vss vdd vdd bit_in    sky130_fd_sc_hd__buf_2

* The clock pin goes straight to the logic's bridge. A pin buffer with no
* load switched in picoseconds and cut the time step at every clock edge;
* the clock tree belongs to the logic, whose flop delay d_cosim stands for.
cclk_pin       clk         vss 5f

ainputs [clk rst_n_in bit_in] [clk_d rst_n_d bit_d] madcap_adc

* ------------------------------------------------------------
* Trim logic through d_cosim
* ------------------------------------------------------------
* The bracket order follows the output vector of column_ctrl_cosim.
actrl [clk_d rst_n_d bit_d]
+ [pre_d share_d amp_d fb_d strobe_d sel_rep_d row_en_d code5_d
+  code4_d code3_d code2_d code1_d code0_d trim_done_d row_start_d]
+ madcap_ctrl

aoutputs
+ [pre_d share_d amp_d fb_d strobe_d sel_rep_d row_en_d code5_d
+  code4_d code3_d code2_d code1_d code0_d trim_done_d row_start_d]
+ [pre_a share_a amp_a fb_a strobe_a sel_rep_a row_en_a code5_a
+  code4_a code3_a code2_a code1_a code0_a trim_done_a row_start_a]
+ madcap_dac

* ------------------------------------------------------------
* Line drivers
* ------------------------------------------------------------
xdrv_pre       pre_a       vss vss vdd vdd pre       sky130_fd_sc_hd__buf_4
xdrv_share     share_a     vss vss vdd vdd share     sky130_fd_sc_hd__buf_4
xdrv_amp       amp_a       vss vss vdd vdd amp       sky130_fd_sc_hd__buf_4
xdrv_fb        fb_a        vss vss vdd vdd fb        sky130_fd_sc_hd__buf_4
xdrv_row_en    row_en_a    vss vss vdd vdd row_en    sky130_fd_sc_hd__buf_4
xdrv_strobe    strobe_a    vss vss vdd vdd strobe    sky130_fd_sc_hd__buf_2
xdrv_sel_rep   sel_rep_a   vss vss vdd vdd sel_rep   sky130_fd_sc_hd__buf_2
xdrv_code0     code0_a     vss vss vdd vdd code0     sky130_fd_sc_hd__buf_2
xdrv_code1     code1_a     vss vss vdd vdd code1     sky130_fd_sc_hd__buf_2
xdrv_code2     code2_a     vss vss vdd vdd code2     sky130_fd_sc_hd__buf_2
xdrv_code3     code3_a     vss vss vdd vdd code3     sky130_fd_sc_hd__buf_2
xdrv_code4     code4_a     vss vss vdd vdd code4     sky130_fd_sc_hd__buf_2
xdrv_code5     code5_a     vss vss vdd vdd code5     sky130_fd_sc_hd__buf_2
xdrv_trim_done trim_done_a vss vss vdd vdd trim_done sky130_fd_sc_hd__buf_2
xdrv_row_start row_start_a vss vss vdd vdd row_start sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* Bridges and co-simulation
* ------------------------------------------------------------
* The d_cosim delay stands for the clock-to-output time of a kit
* flip-flop. The bridges add 10 ps and 100 ps edges.
.model madcap_adc  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
.model madcap_dac  dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model madcap_ctrl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]
+ delay=300p

.ends controller
