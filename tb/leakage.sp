lunex front end at a detector leakage other than 100 pA
* ------------------------------------------------------------------------------
* leakage.sp  pedestal, gain and undershoot against leakage
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include detector.inc

* leakage of the run
* The detector model carries 100 pA, so the source below adds the rest.
.param ileak=100p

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

* peak reset through the operating point
* Ch has no DC path once the reset is released, so the operating point is
* taken with the peak detector in reset, and it tracks vsh from 5 us on.
Vpr     pr_s     0        PWL(0 {vdd} 5u {vdd} 5.001u 0)
Rpr     pr_s     peak_reset 200

* detector, extra leakage, 1 fC then 4 fC
Xdet    in       sensor   0   detector
Iextra  sensor   0        {ileak - 100p}
Iq1     sensor   0        PULSE(0 {1f/15n} 10u 5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {4f/15n} 20u 5n 5n 10n 1)

* front end
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok         bias
Xcsa    vdd 0 in csa_out iz vcm vout_ref ir vbn vbp           csa
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                         shaper

* loads: discriminator at mid code, peak detector tracking
Xdisc   vdd 0 vsh vth vbl lo hi lo lo lo lo comp vbn vbp      discriminator
Xpeak   vdd 0 vsh peak_reset held vbn vbp                     peak_detector
Xcount  count    comp     vdd  0    sg13g2_buf_1
Cadc    held     0        5p
Cwvsh   vsh      0        20f

* Where gmin and source stepping fail (ss_cold), the operating point comes
* from a 60 us transient at constant supply, long enough for the CSA's reset
* loop to settle. The default 10 us leaves the CSA off its rest.
.control
optran 1 1 1 10n 60u 0
save v(vsh) v(csa_out)
tran 5n 35u 0 5n
meas tran base1 avg v(vsh) from=9u to=9.95u
meas tran top1 max v(vsh) from=10u to=12u
meas tran base4 avg v(vsh) from=19u to=19.95u
meas tran top4 max v(vsh) from=20u to=22u
meas tran bottom4 min v(vsh) from=20.5u to=35u
meas tran out_rest avg v(csa_out) from=9u to=9.95u
let pedestal_mv = 1e3 * (base1 - 0.15)
let gain1_mv_fc = 1e3 * (top1 - base1)
let gain4_mv_fc = 1e3 * (top4 - base4) / 4
let under_pct = 100 * (base4 - bottom4) / (top4 - base4)
let undershoot_pct = 0
if under_pct > 0
  let undershoot_pct = under_pct
end
let csa_out_v = out_rest
echo "pedestal_mv = $&pedestal_mv"
echo "gain1_mv_fc = $&gain1_mv_fc"
echo "gain4_mv_fc = $&gain4_mv_fc"
echo "undershoot_pct = $&undershoot_pct"
echo "csa_out_v = $&csa_out_v"
.endc
.end
