lunex charge linearity of the held output
* ------------------------------------------------------------------------------
* linearity.sp  held amplitude from 0.25 to 4 fC
* ------------------------------------------------------------------------------
.include ../cells/lunex.sp
.include ../cells/bias.sp
.include ../cells/csa.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include ../cells/calib.sp
.include calib.inc
.include detector.inc

* supply, 1 us ramp
Vdd     vdd      0        PWL(0 0 1u {vdd})

* references from the bench
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* clock held low, enable held low, peak reset after power-up and before each charge
* The first reset clears what the peak detector caught of the front end's
* start-up transient, which lies above the 4 fC range.
Vclk    clk_s    0        0
Rclk    clk_s    clk      200

* time step marks
* The logic stays in reset, so the clock only cost steps in its kit buffer.
* Its edges also cut the step and the integration order every 50 ns, and the
* held amplitudes depend on that at the 0.3 % level. This source on a resistor
* keeps the same breakpoints without the buffer.
Vstep   step_s   0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rstep   step_s   0        10k
Ven     en_s     0        0
Ren     en_s     enable   200
Vpr     pr_s     0        PWL(0 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0
+                             26u 0 26.001u {vdd} 27u {vdd} 27.001u 0
+                             28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0
+                             33.5u 0 33.501u {vdd} 34.5u {vdd} 34.501u 0
+                             38.5u 0 38.501u {vdd} 39.5u {vdd} 39.501u 0
+                             43.5u 0 43.501u {vdd} 44.5u {vdd} 44.501u 0
+                             48.5u 0 48.501u {vdd} 49.5u {vdd} 49.501u 0
+                             53.5u 0 53.501u {vdd} 54.5u {vdd} 54.501u 0)
Rpr     pr_s     peak_reset 200

* detector and charges out of order
Xdet    in       sensor   0   detector
Iq1     sensor   0        PULSE(0 {4f/15n} 30u   5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {0.25f/15n} 35u   5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n} 40u   5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {0.5f/15n} 45u   5n 5n 10n 1)
Iq5     sensor   0        PULSE(0 {3f/15n} 50u   5n 5n 10n 1)
Iq6     sensor   0        PULSE(0 {1f/15n} 55u   5n 5n 10n 1)

* channel
Xdut    vdd 0 in vbl vth clk enable peak_reset flag held cal_done
+       trim4 trim3 trim2 trim1 trim0  lunex

* loads: ADC input, pixel counter, readback
Cadc    held     0        5p
Cflag   flag     0        5f
Cdone   cal_done 0        5f
Ct4     trim4    0        5f
Ct3     trim3    0        5f
Ct2     trim2    0        5f
Ct1     trim1    0        5f
Ct0     trim0    0        5f

.control
save v(xdut.vsh) v(held)
tran 5n 58.5u 0 5n
set filetype=ascii
write linearity.raw v(xdut.vsh) v(held)
.endc
.end
