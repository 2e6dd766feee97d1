lunex equivalent noise charge at the shaper output
* ------------------------------------------------------------------------------
* noise.sp  ENC at 0.5 us peaking with the source shares
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include detector.inc

* KLU breaks .noise
.option sparse

* supply and references
Vdd     vdd      0        {vdd}
Vbl     vbl_s    0        dc 0.15 ac 1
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

* detector and a 1 fC charge for the gain
Xdet    in       sensor   0   detector
Iq      sensor   0        PULSE(0 {1f/15n} 10u 5n 5n 10n 1)

* front end with the transistor bias block
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok         bias
Xcsa    vdd 0 in csa_out iz vcm vout_ref ir vbn vbp           csa
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                         shaper

* loads: discriminator at mid code, peak detector tracking
Xdisc   vdd 0 vsh vth vbl lo hi lo lo lo lo comp vbn vbp      discriminator
Xpeak   vdd 0 vsh peak_reset held vbn vbp                     peak_detector
Xcount  count    comp     vdd  0    sg13g2_buf_1
Cadc    held     0        5p
Cwvsh   vsh      0        20f

* The noise of a clocked or switched circuit is not modelled in transient, so
* the charge gain comes from a transient pulse and the noise from .noise at the
* operating point. Devices that switch during a pulse are static here.
* Where gmin and source stepping fail (ss_cold), the operating point comes
* from a 60 us transient at constant supply, long enough for the CSA's reset
* loop to settle. The default 10 us leaves the CSA off its rest.
.control
optran 1 1 1 10n 60u 0
save v(vsh) v(csa_out) v(xcsa.xcore.vgf) v(ir)
tran 5n 14u 0 5n
meas tran base avg v(vsh) from=9u to=9.95u
meas tran top max v(vsh) from=10u to=12u
let level = base + 0.99 * (top - base)
meas tran trise when v(vsh)=$&level rise=1
meas tran tfall when v(vsh)=$&level fall=1
let peaking_ns = ((trise + tfall) / 2 - 10u) * 1e9
echo "peaking_ns = $&peaking_ns"
let volts_per_e = (top - base) / (1e-15 / 1.602177e-19)
let uv_per_e = volts_per_e * 1e6
echo "uv_per_e = $&uv_per_e"
set per_e = "$&volts_per_e"

* The operating point comes from stepping or from the transient start, and
* .noise linearises the circuit there. A point that is still settling shows
* as a drift of the CSA's slow nodes before the pulse.
meas tran out_op find v(csa_out) at=0
meas tran out_late find v(csa_out) at=9.9u
meas tran vgf_op find v(xcsa.xcore.vgf) at=0
meas tran vgf_late find v(xcsa.xcore.vgf) at=9.9u
meas tran ir_op find v(ir) at=0
meas tran ir_late find v(ir) at=9.9u
let op_drift_mv = 1e3 * abs(out_late - out_op)
if 1e3 * abs(vgf_late - vgf_op) > op_drift_mv
  let op_drift_mv = 1e3 * abs(vgf_late - vgf_op)
end
if 1e3 * abs(ir_late - ir_op) > op_drift_mv
  let op_drift_mv = 1e3 * abs(ir_late - ir_op)
end
echo "op_drift_mv = $&op_drift_mv"

* noise over the whole band at the operating point
save all
noise v(vsh) Vbl dec 20 1k 100meg 1
setplot noise2
let enc_e = onoise_total / $per_e
echo "enc_e = $&enc_e"
setplot noise1
set filetype=ascii
write noise_spectra.raw all
.endc
.end
