csa settling after a 1 us supply ramp
* ------------------------------------------------------------------------------
* csa_startup.sp  charge amplifier power-up on the bias block
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
.include ../cells/shaper.sp
.include ../cells/discriminator.sp
.include ../cells/peak_detector.sp
.include detector.inc

* supply ramp and references
Vdd     vdd      0        PWL(0 0 1u {vdd})
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* static logic levels of the discriminator and peak detector
Vlo     lo_s     0        0
Rlo     lo_s     lo       200
Vhi     hi_s     0        {vdd}
Rhi     hi_s     hi       200

* detector, no charge
Xdet    in       sensor   0   detector

* front end, with an ammeter into the shaper input
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok         bias
Xcsa    vdd 0 in out iz_csa vcm vout_ref ir vbn vbp           csa
Viz     iz_csa   iz       0
Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                         shaper

* loads as in the recovery bench
Xdisc   vdd 0 vsh vth vbl lo hi lo lo lo lo comp vbn vbp      discriminator
Xpeak   vdd 0 vsh lo held vbn vbp                             peak_detector
Xcount  count    comp     vdd  0    sg13g2_buf_1
Cadc    held     0        5p
Cwvsh   vsh      0        20f

.control
save v(out) v(ir) v(xcsa.xcore.vgf) i(Viz) v(vdd) v(xcsa.xstart.lateb) @n.xcsa.xstart.xmu.nsg13_lv_pmos[ids]
tran 20n 60u 0 50n

* final values from the last 2 us
meas tran out_fin avg v(out)      from=58u to=60u
meas tran vgf_fin avg v(xcsa.xcore.vgf) from=58u to=60u
meas tran ir_fin  avg v(ir)       from=58u to=60u
meas tran iz_fin  avg i(Viz)      from=58u to=60u

* last exit from the band, counted from the start of the ramp
let out_off = abs(v(out) - out_fin) gt 3m
let vgf_off = abs(v(xcsa.xcore.vgf) - vgf_fin) gt 3m
let ir_off  = abs(v(ir) - ir_fin) gt 3m
let iz_off  = abs(i(Viz) - iz_fin) gt 0.1n
let t_out_us = 1e6 * vecmax(time * out_off)
let t_vgf_us = 1e6 * vecmax(time * vgf_off)
let t_ir_us  = 1e6 * vecmax(time * ir_off)
let t_iz_us  = 1e6 * vecmax(time * iz_off)

* errors at 12 us
meas tran out_12 find v(out)      at=12u
meas tran vgf_12 find v(xcsa.xcore.vgf) at=12u
meas tran ir_12  find v(ir)       at=12u
meas tran iz_12  find i(Viz)      at=12u

* end of the clamp, and the output and clamp current once calibration is done
meas tran vdd_fin find v(vdd) at=59u
let half = vdd_fin / 2
meas tran t_cut when v(xcsa.xstart.lateb)=$&half rise=1 from=2u
meas tran out_25 find v(out) at=25u
meas tran clamp_25 find @n.xcsa.xstart.xmu.nsg13_lv_pmos[ids] at=25u
let t_cut_us    = 1e6 * t_cut
let clamp_25_pa = 1e12 * clamp_25

let out_err12_mv = 1e3 * (out_12 - out_fin)
let vgf_err12_mv = 1e3 * (vgf_12 - vgf_fin)
let ir_err12_mv  = 1e3 * (ir_12 - ir_fin)
let iz_err12_na  = 1e9 * (iz_12 - iz_fin)
let iz_fin_na    = 1e9 * iz_fin

echo "out_fin = $&out_fin"
echo "vgf_fin = $&vgf_fin"
echo "ir_fin = $&ir_fin"
echo "iz_fin_na = $&iz_fin_na"
echo "t_out_us = $&t_out_us"
echo "t_vgf_us = $&t_vgf_us"
echo "t_ir_us = $&t_ir_us"
echo "t_iz_us = $&t_iz_us"
echo "out_err12_mv = $&out_err12_mv"
echo "vgf_err12_mv = $&vgf_err12_mv"
echo "ir_err12_mv = $&ir_err12_mv"
echo "iz_err12_na = $&iz_err12_na"
echo "t_cut_us = $&t_cut_us"
echo "out_25 = $&out_25"
echo "clamp_25_pa = $&clamp_25_pa"
.endc
.end
