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

* clock, enable held low, peak reset before each charge
Vclk    clk_s    0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_s    clk      200
Ven     en_s     0        0
Ren     en_s     enable   200
Vpr     pr_s     0        PWL(0 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0
+                             14.5u 0 14.501u {vdd} 15.5u {vdd} 15.501u 0
+                             19.5u 0 19.501u {vdd} 20.5u {vdd} 20.501u 0
+                             24.5u 0 24.501u {vdd} 25.5u {vdd} 25.501u 0
+                             29.5u 0 29.501u {vdd} 30.5u {vdd} 30.501u 0
+                             34.5u 0 34.501u {vdd} 35.5u {vdd} 35.501u 0
+                             39.5u 0 39.501u {vdd} 40.5u {vdd} 40.501u 0)
Rpr     pr_s     peak_reset 200

* detector and charges out of order
Xdet    in       sensor   0   detector
Iq1     sensor   0        PULSE(0 {4f/15n}    16u   5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {0.25f/15n} 21u   5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n}    26u   5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {0.5f/15n}  31u   5n 5n 10n 1)
Iq5     sensor   0        PULSE(0 {3f/15n}    36u   5n 5n 10n 1)
Iq6     sensor   0        PULSE(0 {1f/15n}    41u   5n 5n 10n 1)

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
tran 5n 44.5u 0 5n
set filetype=ascii
write linearity.raw v(xdut.vsh) v(held)
.endc
.end
