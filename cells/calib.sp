* ------------------------------------------------------------------------------
* calib.sp  calibration logic with its pin buffers
* ------------------------------------------------------------------------------
* The logic itself runs in d_cosim from rtl/lunex_calib.sv. Every pin passes
* through a kit buffer in transistors, so the analog blocks see real drive.
.subckt calib vdd vss clk enable bias_ok comp trim4 trim3 trim2 trim1 trim0 cal
+ cal_done flag

* input buffers
Xbclk   clk_b      clk        vdd vss  sg13g2_buf_1
Xben    enable_b   enable     vdd vss  sg13g2_buf_1
Xbok    bias_ok_b  bias_ok    vdd vss  sg13g2_buf_1
Xbcomp  comp_b     comp       vdd vss  sg13g2_buf_1
Aread   [clk_b enable_b bias_ok_b comp_b] [clk_d enable_d bias_ok_d comp_d]  lunex_read

* logic
Alogic  [clk_d enable_d bias_ok_d comp_d]
+       [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d flag_d]  lunex_calib_logic

* output buffers
Adrive  [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d flag_d]
+       [trim4_l trim3_l trim2_l trim1_l trim0_l cal_l cal_done_l flag_l]  lunex_drive
Xbt4    trim4      trim4_l    vdd vss  sg13g2_buf_1
Xbt3    trim3      trim3_l    vdd vss  sg13g2_buf_1
Xbt2    trim2      trim2_l    vdd vss  sg13g2_buf_1
Xbt1    trim1      trim1_l    vdd vss  sg13g2_buf_1
Xbt0    trim0      trim0_l    vdd vss  sg13g2_buf_1
Xbcal   cal        cal_l      vdd vss  sg13g2_buf_1
Xbdone  cal_done   cal_done_l vdd vss  sg13g2_buf_1
Xbflag  flag       flag_l     vdd vss  sg13g2_buf_1

.ends calib
