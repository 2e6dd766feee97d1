lunex calibration after a slow supply ramp
* ------------------------------------------------------------------------------
* slowramp.sp  calibration and trimmed threshold after a 1 ms ramp
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include ../cells/calib.sp
.include calib.inc

* supply, 1 ms ramp
Vdd     vdd      0        PWL(0 0 1m {vdd})

* references from the bench
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* clock and enable after the supply has settled
* The logic is held in reset through the ramp, so the clock starts only five
* cycles before enable. A clock running through the whole millisecond would
* cost most of an hour of CPU.
Vclk    clk_s    0        PULSE(0 {vdd} 1.00155m 1n 1n 49n 100n)
Rclk    clk_s    clk      200
Ven     en_s     0        PWL(0 0 1.002m 0 1.002001m {vdd})
Ren     en_s     enable   200

* CSA side of the shaper input
* The pole-zero copies carry 20 times the 100 pA leakage into iz. The trimmed
* ramp moves vsh at about 5 mV/us, as in the trim testbench.
Ipz     0        iz       2n
Iramp   0        iz       PWL(0 0 1.0199m 0 1.02m 4.8n 1.026m 14.4n)
Ccz     iz       0        500f

* blocks
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok  bias
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                  shaper
Xdisc   vdd 0 vsh vth vbl cal trim4 trim3 trim2 trim1 trim0 comp vbn vbp  discriminator
Xcalib  vdd 0 clk enable bias_ok comp trim4 trim3 trim2 trim1 trim0 cal cal_done flag  calib

* loads: peak detector with the ADC input, replica node, pixel counter
Vpr     pr_s     0        0
Rpr     pr_s     peak_reset 200
Xpeak   vdd 0 vsh peak_reset held vbn vbp                  peak_detector
Cadc    held     0        5p
Rir     vout_ref ir       1g
Cflag   flag     0        5f
Cdone   cal_done 0        5f

* The step is left to the clock edges once the clock runs. Before that only
* the supply moves, and a 5 ns limit would cost 200k steps.
.control
save v(vdd) v(vsh) v(comp) v(bias_ok) v(enable) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.5u 1.0265m 0 0.5u
set filetype=ascii
write slowramp.raw v(vdd) v(vsh) v(comp) v(bias_ok) v(enable) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
