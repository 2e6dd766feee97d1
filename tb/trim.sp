lunex discriminator threshold before and after the trim search
* ------------------------------------------------------------------------------
* trim.sp  threshold error, untrimmed and trimmed
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/calib.sp
.include calib.inc

* supply, 1 us ramp
Vdd     vdd      0        PWL(0 0 1u {vdd})

* references from the bench
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* clock, enable after the untrimmed ramp
* The logic is held in reset until enable and ignores the clock once cal_done
* is high, so the clock runs only from five cycles before enable to 0.6 us
* after cal_done (35.9 us, fixed by the cycle counts). Each clock edge through
* the kit buffer costs about 50 steps.
Vclk    clk_s    0        PULSE(0 {vdd} 21.05u 1n 1n 49n 100n 155)
Rclk    clk_s    clk      200
Ven     en_s     0        PWL(0 0 21.5u 0 21.501u {vdd})
Ren     en_s     enable   200

* CSA side of the shaper input
* The pole-zero copies carry 20 times the 100 pA leakage into iz, and the ramp
* moves vsh at about 3.1 mV/nA, slow against the shaper's 0.5 us peaking.
Ipz     0        iz       2n
Iramp   0        iz       PWL(0 0 14.9u 0 15u -6.4n 21u 25.6n 21.2u 0 36.9u 0 37u 4.8n 43u 14.4n)
Ccz     iz       0        500f

* blocks
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok  bias
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                  shaper
Xdisc   vdd 0 vsh vth vbl cal trim4 trim3 trim2 trim1 trim0 comp vbn vbp  discriminator
Xcalib  vdd 0 clk enable bias_ok comp trim4 trim3 trim2 trim1 trim0 cal cal_done flag  calib

* loads: peak detector input, replica node, pixel counter
Cpeak   vsh      0        100f
Rir     vout_ref ir       1g
Cflag   flag     0        5f
Cdone   cal_done 0        5f

.control
save v(vsh) v(comp) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
tran 5n 43.5u 0 5n
set filetype=ascii
write trim.raw v(vdd) v(vsh) v(comp) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
