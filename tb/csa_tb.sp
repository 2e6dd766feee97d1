csa rest level, charge gain, charge into the shaper input and reset time constant
* ------------------------------------------------------------------------------
* csa_tb.sp  charge amplifier on the bias block
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/csa.sp
.include detector.inc

* supply
* The supply is constant, so the run starts from the operating point. Power-up
* from a supply ramp is a separate run.
Vdd     vdd      0        {vdd}
Vcsa    vdd      vdd_csa  0

* shaper input held at vcmb
Eiz     izs      0        vcmb     0        1
Viz     iz       izs      0

* detector
Xdet    in       sensor   0   detector

* charges, 5 ns edges and 10 ns top
Iq1     sensor   0        PULSE(0 {0.25f/15n} 20u 5n 5n 10n 1)
Iq2     sensor   0        PULSE(0 {1f/15n}    40u 5n 5n 10n 1)
Iq3     sensor   0        PULSE(0 {2f/15n}    60u 5n 5n 10n 1)
Iq4     sensor   0        PULSE(0 {4f/15n}    80u 5n 5n 10n 1)
Iq5     sensor   0        PULSE(0 {20f/15n}   100u 5n 5n 10n 1)

* bias and device under test
Xbias   vdd      0  vcm  vcmb  vout_ref  ir  iz_bias  vbn  vbp  bias_ok  bias
Viz20   iz_bias  izs      0
Xdut    vdd_csa  0  in  out  iz  vcm  vout_ref  ir  vbn  vbp  csa

* Where gmin and source stepping fail (seen at ss_cold_bcs), the operating
* point comes from a 60 us transient at constant supply.
.control
optran 1 1 1 100n 60u 0
save v(out) v(in) v(ir) v(xdut.xcore.vgf) i(Viz) i(Vcsa) @n.xdut.xstart.xmu.nsg13_lv_pmos[ids]
tran 10n 115u 0 20n

* rest levels and supply
meas tran out_rest_v avg v(out)      from=15u to=19.9u
meas tran ir_v       avg v(ir)       from=15u to=19.9u
meas tran vgf_v      avg v(xdut.xcore.vgf) from=15u to=19.9u
meas tran i_csa      avg i(Vcsa)     from=15u to=19.9u
meas tran iz_rest    avg i(Viz)      from=15u to=19.9u

* output steps
meas tran peak1 max v(out) from=20u to=21u
meas tran peak2 max v(out) from=40u to=41u
meas tran peak3 max v(out) from=60u to=61u
meas tran peak4 max v(out) from=80u to=81u
meas tran base2 avg v(out) from=38u to=39.9u
meas tran base3 avg v(out) from=58u to=59.9u
meas tran base4 avg v(out) from=78u to=79.9u
meas tran out_max max v(out) from=15u to=100u
let step1 = peak1 - out_rest_v
let step2 = peak2 - base2
let step3 = peak3 - base3
let step4 = peak4 - base4
let gain1_mv_fc = 1e3 * step2
let gain4_mv_fc = 1e3 * step4 / 4
let step_rise_pct = 100 * (gain4_mv_fc / gain1_mv_fc - 1)

* reset time constant, 0.25 fC step
let level_a = out_rest_v + 0.8 * step1
let level_b = out_rest_v + 0.8 * step1 * exp(-1)
meas tran tfall_a when v(out)=level_a fall=1 from=20.1u
meas tran tfall_b when v(out)=level_b fall=1 from=20.1u
let tau_us = (tfall_b - tfall_a) * 1e6

* charge into the shaper input
* The short window closes 0.6 us after the charge, near the shaper peak, and
* the long one after 5 us. The rest current of the 2 us before each charge is
* taken off.
meas tran iz_base1 avg   i(Viz) from=18u    to=19.9u
meas tran iz_base2 avg   i(Viz) from=38u    to=39.9u
meas tran iz_base3 avg   i(Viz) from=58u    to=59.9u
meas tran iz_base4 avg   i(Viz) from=78u    to=79.9u
meas tran qs1      integ i(Viz) from=19.9u  to=20.6u
meas tran qs2      integ i(Viz) from=39.9u  to=40.6u
meas tran qs3      integ i(Viz) from=59.9u  to=60.6u
meas tran qs4      integ i(Viz) from=79.9u  to=80.6u
meas tran ql1      integ i(Viz) from=19.9u  to=25u
meas tran ql2      integ i(Viz) from=39.9u  to=45u
meas tran ql3      integ i(Viz) from=59.9u  to=65u
meas tran ql4      integ i(Viz) from=79.9u  to=85u
meas tran qz_whole integ i(Viz) from=79.9u  to=99.9u
let pzs1 = (qs1 - iz_base1 * 0.7u) / 0.25f
let pzs2 = (qs2 - iz_base2 * 0.7u) / 1f
let pzs3 = (qs3 - iz_base3 * 0.7u) / 2f
let pzs4 = (qs4 - iz_base4 * 0.7u) / 4f
let pzl1 = (ql1 - iz_base1 * 5.1u) / 0.25f
let pzl2 = (ql2 - iz_base2 * 5.1u) / 1f
let pzl3 = (ql3 - iz_base3 * 5.1u) / 2f
let pzl4 = (ql4 - iz_base4 * 5.1u) / 4f
let pz_ratio = (qz_whole - iz_base4 * 20u) / 4f
let pzs_mean = (pzs1 + pzs2 + pzs3 + pzs4) / 4
let pzl_mean = (pzl1 + pzl2 + pzl3 + pzl4) / 4
let qz_spread_fast_pct = 100 * (max(max(pzs1, pzs2), max(pzs3, pzs4)) - min(min(pzs1, pzs2), min(pzs3, pzs4))) / pzs_mean
let qz_spread_pct = 100 * (max(max(pzl1, pzl2), max(pzl3, pzl4)) - min(min(pzl1, pzl2), min(pzl3, pzl4))) / pzl_mean

* clamp current during the pulses
* The high clamp is cut once the start phase ends, so from then on it should
* carry nothing at the 4 fC top. Its peak and its charge are printed, since no
* Mz copies that charge. The 20 fC charge drives the output to the rail.
let iclamp = @n.xdut.xstart.xmu.nsg13_lv_pmos[ids]
meas tran clamp4_peak  max   iclamp from=80u   to=85u
meas tran clamp4_q     integ iclamp from=79.9u to=99.9u
meas tran clamp20_peak max   iclamp from=100u  to=115u
let top4_v     = peak4
let clamp4_pa  = 1e12 * clamp4_peak
let clamp4_pct = 100 * clamp4_q / 4f
let clamp20_pa = 1e12 * clamp20_peak

let csa_ua     = i_csa * 1e6
let iz_rest_na = iz_rest * 1e9
echo "out_rest_v = $&out_rest_v"
echo "ir_v = $&ir_v"
echo "vgf_v = $&vgf_v"
echo "csa_ua = $&csa_ua"
echo "iz_rest_na = $&iz_rest_na"
echo "gain1_mv_fc = $&gain1_mv_fc"
echo "gain4_mv_fc = $&gain4_mv_fc"
echo "step_rise_pct = $&step_rise_pct"
echo "tau_us = $&tau_us"
echo "pzs1 = $&pzs1"
echo "pzs2 = $&pzs2"
echo "pzs3 = $&pzs3"
echo "pzs4 = $&pzs4"
echo "qz_spread_fast_pct = $&qz_spread_fast_pct"
echo "pzl1 = $&pzl1"
echo "pzl2 = $&pzl2"
echo "pzl3 = $&pzl3"
echo "pzl4 = $&pzl4"
echo "qz_spread_pct = $&qz_spread_pct"
echo "pz_ratio = $&pz_ratio"
echo "out_max = $&out_max"
echo "top4_v = $&top4_v"
echo "clamp4_pa = $&clamp4_pa"
echo "clamp4_pct = $&clamp4_pct"
echo "clamp20_pa = $&clamp20_pa"
.endc
.end
