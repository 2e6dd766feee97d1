* ------------------------------------------------------------------------------
* lunex.sp  energy-resolving pixel channel, top level
* ------------------------------------------------------------------------------
* The calibration logic runs in d_cosim, so a deck that includes this file also
* includes tb/calib.inc, which holds the logic's model cards.
.subckt lunex vdd vss in vbl vth clk enable peak_reset flag held cal_done
+ trim4 trim3 trim2 trim1 trim0

* bias
Xbias   vdd vss vcm vcmb vout_ref ir iz vbn vbp bias_ok  bias

* front end
Xcsa    vdd vss in csa_out iz vcm vout_ref ir vbn vbp    csa
Xshaper vdd vss iz vsh vcmb vbl vbn vbp                  shaper

* discriminator and peak detector
Xdisc   vdd vss vsh vth vbl cal_a trim4_a trim3_a trim2_a trim1_a trim0_a comp vbn vbp
+       discriminator
Xpeak   vdd vss vsh peak_reset held vbn vbp              peak_detector

* calibration logic
Xcalib  vdd vss clk enable bias_ok comp trim4_a trim3_a trim2_a trim1_a trim0_a
+       cal_a cal_done flag  calib

* trim readback
Xrt4    trim4     trim4_a    vdd vss  sg13g2_buf_1
Xrt3    trim3     trim3_a    vdd vss  sg13g2_buf_1
Xrt2    trim2     trim2_a    vdd vss  sg13g2_buf_1
Xrt1    trim1     trim1_a    vdd vss  sg13g2_buf_1
Xrt0    trim0     trim0_a    vdd vss  sg13g2_buf_1

* wire loads, estimated
Cwvsh   vsh       vss  20f
Cwcomp  comp      vss  5f
Cwcal   cal_a     vss  5f
Cwt4    trim4_a   vss  5f
Cwt3    trim3_a   vss  5f
Cwt2    trim2_a   vss  5f
Cwt1    trim1_a   vss  5f
Cwt0    trim0_a   vss  5f

.ends lunex
