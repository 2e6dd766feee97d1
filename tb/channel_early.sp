lunex whole channel with charges soon after calibration
* ------------------------------------------------------------------------------
* channel_early.sp  held gain and INL right after calibration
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

* clock, enable tied high through the ramp, peak reset
* The clock stops where the first peak reset begins (25.2 us), because the
* logic ignores it once cal_done is high and a calibration that is not done by
* then fails the bench. Each reset is 1 us wide and ends 1.8 us before its
* charge.
Vclk    clk_s    0        PULSE(0 {vdd} 50n 1n 1n 49n 100n 252)
Rclk    clk_s    clk      200
Ven     en_s     0        PWL(0 0 1u {vdd})
Ren     en_s     enable   200
Vpr     pr_s     0        PWL(0 0 25.2u 0 25.201u {vdd} 26.2u {vdd} 26.201u 0
+                             33.2u 0 33.201u {vdd} 34.2u {vdd} 34.201u 0
+                             41.2u 0 41.201u {vdd} 42.2u {vdd} 42.201u 0
+                             49.2u 0 49.201u {vdd} 50.2u {vdd} 50.201u 0
+                             57.2u 0 57.201u {vdd} 58.2u {vdd} 58.201u 0
+                             65.2u 0 65.201u {vdd} 66.2u {vdd} 66.201u 0)
Rpr     pr_s     peak_reset 200

* time step marks
* The clock's edges cut the step and the integration order every 50 ns, and
* the held amplitudes depend on that at the 0.4 % level. This source on a
* resistor keeps the same breakpoints while the clock is stopped.
Vstep   step_s   0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rstep   step_s   0        10k

* detector and charges, 5 ns edges and 10 ns top
Xdet    in       sensor   0   detector
Iq1     sensor   0        PULSE(0 {0.25f/15n} 28u 5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {0.5f/15n}  36u 5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {1f/15n}    44u 5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {2f/15n}    52u 5n 5n 10n 1)
Iq5     sensor   0        PULSE(0 {3f/15n}    60u 5n 5n 10n 1)
Iq6     sensor   0        PULSE(0 {4f/15n}    68u 5n 5n 10n 1)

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
save v(vdd) v(cal_done) v(held)
tran 5n 71u 0 5n
set filetype=ascii
write channel_early.raw v(vdd) v(cal_done) v(held)
.endc
.end
