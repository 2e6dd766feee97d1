lunex vcmb buffer ringing after a 20 fC kick
* ------------------------------------------------------------------------------
* vcmb_kick.sp  vcmb ring after a 20 fC current kick
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa_core.sp
.include ../cells/csa_start.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include detector.inc

* supply and references
Vdd     vdd      0        {vdd}
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* static logic levels of the discriminator
Vlo     lo_s     0        0
Rlo     lo_s     lo       200
Vhi     hi_s     0        {vdd}
Rhi     hi_s     hi       200
Vpr     pr_s     0        PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rpr     pr_s     peak_reset 200

* 20 fC into vcmb, 10 ns wide with 1 ns edges
Xdet    in       sensor   0   detector
Ikick   0        vcmb     PULSE(0 {20f/11n} 5u 1n 1n 10n 1)

* front end as wired at the top level
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok         bias
Xcore   vdd 0 in csa_out iz vcm vout_ref ir vbnf vbpf vbp      csa_core
Xstart  vdd 0 in csa_out ir vcm vout_ref vbn vbp vbnf vbpf      csa_start
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                         shaper
Xdisc   vdd 0 vsh vth vbl lo hi lo lo lo lo comp vbn vbp      discriminator
Xpeak   vdd 0 vsh peak_reset held vbn vbp                     peak_detector
Xcount  count    comp     vdd  0    sg13g2_buf_1
Cadc    held     0        5p
Cwvsh   vsh      0        20f

* ring of vcmb
* The first two extremes after the start of the kick are the zero crossings
* of the slope. The ratio of the second swing to the first gives the damping,
* and the damping the phase margin of a second-order loop. With one undershoot
* and no further extreme, as the compensated buffer gives, that reading does
* not apply, and the swing and the levels at 100 and 300 ns are read instead.
.control
optran 1 1 1 10n 60u 0
save v(vcmb)
tran 0.2n 6u 4.5u 0.2n
let slope = deriv(v(vcmb))
meas tran base avg v(vcmb) from=4.6u to=4.99u
meas tran t1 when slope=0 cross=1 from=5.005u
meas tran t2 when slope=0 cross=2 from=5.005u
meas tran v1 find v(vcmb) at=t1
meas tran v2 find v(vcmb) at=t2
meas tran v100 find v(vcmb) at=5.1u
meas tran v300 find v(vcmb) at=5.3u
let ratio = -(v2 - base) / (v1 - base)
let decrement = -ln(ratio) / pi
let zeta = decrement / sqrt(1 + decrement^2)
let pm_ring_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let ring_mhz = 0.5e-6 / (t2 - t1)
let kick_mv = 1e3 * (v1 - base)
let swing_mv = 1e3 * (v2 - base)
let at_100n_mv = 1e3 * (v100 - base)
let at_300n_mv = 1e3 * (v300 - base)
echo "kick_mv = $&kick_mv"
echo "swing_mv = $&swing_mv"
echo "at_100n_mv = $&at_100n_mv"
echo "at_300n_mv = $&at_300n_mv"
echo "ring_mhz = $&ring_mhz"
echo "half_cycle_ratio = $&ratio"
echo "zeta = $&zeta"
echo "pm_ring_deg = $&pm_ring_deg"
.endc
.end
