csa rest level, charge gain, charge into the shaper input and reset time constant
* ------------------------------------------------------------------------------
* csa_tb.sp  charge amplifier on the bias block
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
.include detector.inc

* supply, 1 us ramp
Vdd     vdd      0        PWL(0 0 1u {vdd})
Vcsa    vdd      vdd_csa  0

* shaper input held at its virtual ground level
Viz     iz       0        0.35

* detector
Xdet    in       sensor   0   detector

* charges, 5 ns edges and 10 ns top
* The replica loop settles near 240 us (the ir node slews down at Ir over its
* 50 fF once the bias sink starts), so the first charge comes at 260 us.
Iq1     sensor   0        PULSE(0 {0.25f/15n} 260u 5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {1f/15n}    280u 5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n}    300u 5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {4f/15n}    320u 5n 5n 10n 1)

* bias and device under test
Xbias   vdd      0  vcm  vcmb  vout_ref  ir  iz  vbn  vbp  bias_ok  bias
Xdut    vdd_csa  0  in  out  iz  vcm  vout_ref  ir  vbn  vbp  csa

.control
save v(out) v(in) v(ir) v(xdut.vgf) i(Viz) i(Vcsa)
tran 10n 340u 0 50n

* rest levels and supply
meas tran out_rest_v avg v(out)      from=250u to=259.9u
meas tran ir_v       avg v(ir)       from=250u to=259.9u
meas tran vgf_v      avg v(xdut.vgf) from=250u to=259.9u
meas tran i_csa      avg i(Vcsa)     from=250u to=259.9u
meas tran iz_rest    avg i(Viz)      from=250u to=259.9u

* output steps
meas tran peak1 max v(out) from=260u to=261u
meas tran peak2 max v(out) from=280u to=281u
meas tran peak3 max v(out) from=300u to=301u
meas tran peak4 max v(out) from=320u to=321u
meas tran out_max max v(out) from=250u to=340u
meas tran base2 avg v(out) from=278u to=279.9u
meas tran base3 avg v(out) from=298u to=299.9u
meas tran base4 avg v(out) from=318u to=319.9u
let step1 = peak1 - out_rest_v
let step2 = peak2 - base2
let step3 = peak3 - base3
let step4 = peak4 - base4
let csa_mv_fc = 1e3 * (0.25*step1 + step2 + 2*step3 + 4*step4) / 21.0625
let gain4_mv_fc = 1e3 * step4 / 4

* reset time constant, 0.25 fC step
let level_a = out_rest_v + 0.8 * step1
let level_b = out_rest_v + 0.8 * step1 * exp(-1)
meas tran tfall_a when v(out)=level_a fall=1 from=260.2u
meas tran tfall_b when v(out)=level_b fall=1 from=260.2u
let tau_us = (tfall_b - tfall_a) * 1e6

* charge into the shaper input
* The window closes 2 us after each pulse, well past the shaper peak, and the
* rest current of the 2 us before it is taken off.
meas tran iz_base1 avg   i(Viz) from=258u   to=259.9u
meas tran iz_base2 avg   i(Viz) from=278u   to=279.9u
meas tran iz_base3 avg   i(Viz) from=298u   to=299.9u
meas tran iz_base4 avg   i(Viz) from=318u   to=319.9u
meas tran qz1      integ i(Viz) from=259.9u to=261.9u
meas tran qz2      integ i(Viz) from=279.9u to=281.9u
meas tran qz3      integ i(Viz) from=299.9u to=301.9u
meas tran qz4      integ i(Viz) from=319.9u to=321.9u
meas tran qz_whole integ i(Viz) from=319.9u to=339.9u
let pz1 = (qz1 - iz_base1 * 2u) / 0.25f
let pz2 = (qz2 - iz_base2 * 2u) / 1f
let pz3 = (qz3 - iz_base3 * 2u) / 2f
let pz4 = (qz4 - iz_base4 * 2u) / 4f
let pz_ratio = (qz_whole - iz_base4 * 20u) / 4f
let pz_ratio_fast = pz4
let pz_mean = (pz1 + pz2 + pz3 + pz4) / 4
let pz_hi = max(max(pz1, pz2), max(pz3, pz4))
let pz_lo = min(min(pz1, pz2), min(pz3, pz4))
let qz_spread_pct = 100 * (pz_hi - pz_lo) / pz_mean
let gain1_mv_fc = 1e3 * step2
let step_rise_pct = 100 * (gain4_mv_fc / gain1_mv_fc - 1)

let csa_ua    = i_csa * 1e6
let iz_rest_na = iz_rest * 1e9
echo "out_rest_v = $&out_rest_v"
echo "csa_mv_fc = $&csa_mv_fc"
echo "gain4_mv_fc = $&gain4_mv_fc"
echo "pz_ratio = $&pz_ratio"
echo "pz_ratio_fast = $&pz_ratio_fast"
echo "tau_us = $&tau_us"
echo "pz1 = $&pz1"
echo "pz2 = $&pz2"
echo "pz3 = $&pz3"
echo "pz4 = $&pz4"
echo "qz_spread_pct = $&qz_spread_pct"
echo "gain1_mv_fc = $&gain1_mv_fc"
echo "step_rise_pct = $&step_rise_pct"
echo "csa_ua = $&csa_ua"
echo "iz_rest_na = $&iz_rest_na"
echo "ir_v = $&ir_v"
echo "vgf_v = $&vgf_v"
echo "out_max = $&out_max"
.endc
.end
