csa rest level, charge gain, pole-zero ratio and reset time constant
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

* The shot-noise node starts at the input level. Its 1 uF capacitor would
* otherwise hold up to 0.7 nA of extra leakage in the 517 Mohm resistor.
.ic v(xdet.shot)=0.35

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

* charge into the shaper input, 4 fC
meas tran iz_base  avg   i(Viz) from=318u   to=319.9u
meas tran qz_fast  integ i(Viz) from=319.9u to=321.9u
meas tran qz_whole integ i(Viz) from=319.9u to=339.9u
let pz_ratio      = (qz_whole - iz_base * 20u) / 4f
let pz_ratio_fast = (qz_fast  - iz_base * 2u)  / 4f

let csa_ua    = i_csa * 1e6
let iz_rest_na = iz_rest * 1e9
echo "out_rest_v = $&out_rest_v"
echo "csa_mv_fc = $&csa_mv_fc"
echo "gain4_mv_fc = $&gain4_mv_fc"
echo "pz_ratio = $&pz_ratio"
echo "pz_ratio_fast = $&pz_ratio_fast"
echo "tau_us = $&tau_us"
echo "csa_ua = $&csa_ua"
echo "iz_rest_na = $&iz_rest_na"
echo "ir_v = $&ir_v"
echo "vgf_v = $&vgf_v"
.endc
.end
