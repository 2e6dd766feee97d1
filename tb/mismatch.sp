lunex front-end mismatch sample, pole-zero and linearity at the shaper
* ------------------------------------------------------------------------------
* mismatch.sp  one mismatch sample of the CSA and shaper
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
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

* peak reset through the operating point
* Ch has no DC path once the reset is released, so the operating point is
* taken with the peak detector in reset, and it tracks vsh from 5 us on.
Vpr     pr_s     0        PWL(0 {vdd} 5u {vdd} 5.001u 0)
Rpr     pr_s     peak_reset 200

* detector and charges, 5 ns edges and a 10 ns top
* The 4 fC charge comes first, from the same rest as in the recovery bench,
* and nothing follows it in the 15 us where its undershoot is sought.
Xdet    in       sensor   0   detector
Iq4     sensor   0        PULSE(0 {4f/15n}    10u 5n 5n 10n 1)
Iq1     sensor   0        PULSE(0 {0.25f/15n} 26u 5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {1f/15n}    31u 5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n}    37u 5n 5n 10n 1)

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
save v(vsh)
tran 5n 39u 0 5n

* amplitude of each charge above the baseline just before it
meas tran base4 avg v(vsh) from=9u    to=9.95u
meas tran top4  max v(vsh) from=10u   to=12u
meas tran base1 avg v(vsh) from=25u   to=25.95u
meas tran top1  max v(vsh) from=26u   to=28u
meas tran base2 avg v(vsh) from=30u   to=30.95u
meas tran top2  max v(vsh) from=31u   to=33u
meas tran base3 avg v(vsh) from=36u   to=36.95u
meas tran top3  max v(vsh) from=37u   to=39u

* recovery after 4 fC
meas tran late   find v(vsh) at=13u
meas tran bottom min  v(vsh) from=10.5u to=25u
let peak = top4 - base4
let settle_pct = 100 * abs(late - base4) / peak
let under_pct = 100 * (base4 - bottom) / peak
let undershoot_pct = 0
if under_pct > 0
  let undershoot_pct = under_pct
end

* least-squares line over the four charges, in fC and volts
compose charge values 0.25 1 2 4
let amplitude = charge
let amplitude[0] = top1 - base1
let amplitude[1] = top2 - base2
let amplitude[2] = top3 - base3
let amplitude[3] = top4 - base4
let slope = (mean(charge * amplitude) - mean(charge) * mean(amplitude)) / (mean(charge * charge) - mean(charge) ^ 2)
let offset = mean(amplitude) - slope * mean(charge)
let deviation = abs(amplitude - (slope * charge + offset))
let inl_pct = 100 * vecmax(deviation) / peak

let peak_mv = 1e3 * peak
let gain_mv_fc = 1e3 * slope
echo "peak_mv = $&peak_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "inl_pct = $&inl_pct"
echo "settle_pct = $&settle_pct"
echo "undershoot_pct = $&undershoot_pct"
.endc
.end
