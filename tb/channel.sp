lunex whole channel with calibration, resets and four charges
* ------------------------------------------------------------------------------
* channel.sp  whole-channel function, calibration and power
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
* Nothing happens before 300 clock cycles from the supply at 90 % (30.9 us),
* the calibration limit, so a longer settle count never overlaps a charge. The
* first reset clears what the peak detector caught of the front end's
* start-up transient, which lies above the 4 fC range.
* The logic ignores the clock once cal_done is high, so the clock stops at the
* calibration limit and runs again from 57.05 us for the idle power window.
* Each clock edge through the kit buffer costs about 50 steps.
Vclk    clk_m    0        PULSE(0 {vdd} 50n 1n 1n 49n 100n 310)
Vclk2   clk_s    clk_m    PULSE(0 {vdd} 57.05u 1n 1n 49n 100n 30)
Rclk    clk_s    clk      200
Ven     en_s     0        PWL(0 0 1u {vdd})
Ren     en_s     enable   200
Vpr     pr_s     0        PWL(0 0 31u 0 31.001u {vdd} 32u {vdd} 32.001u 0
+                             35u 0 35.001u {vdd} 36u {vdd} 36.001u 0
+                             40u 0 40.001u {vdd} 41u {vdd} 41.001u 0
+                             44.5u 0 44.501u {vdd} 45.5u {vdd} 45.501u 0
+                             49u 0 49.001u {vdd} 50u {vdd} 50.001u 0
+                             54u 0 54.001u {vdd} 55u {vdd} 55.001u 0)
Rpr     pr_s     peak_reset 200

* time step marks
* The clock's edges cut the step and the integration order every 50 ns, and
* the held amplitudes depend on that at the 0.4 % level. This source on a
* resistor keeps the same breakpoints while the clock is stopped.
Vstep   step_s   0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rstep   step_s   0        10k

* detector and charges, 5 ns edges and 10 ns top
Xdet    in       sensor   0   detector
Iq1     sensor   0        PULSE(0 {0.25f/15n} 37u   5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {1f/15n} 41.5u 5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n} 46u   5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {4f/15n} 50.5u 5n 5n 10n 1)
Iq5     sensor   0        PULSE(0 {1f/15n} 55.5u 5n 5n 10n 1)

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
save v(vdd) i(Vdd) v(xdut.vsh) v(held) v(flag) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(peak_reset)
tran 5n 60u 0 5n
set filetype=ascii
write channel.raw v(vdd) i(Vdd) v(xdut.vsh) v(held) v(flag) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(peak_reset)
.endc
.end
