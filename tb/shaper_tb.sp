lunex shaper pulse response at the corner
* ------------------------------------------------------------------------------
* shaper_tb.sp  shaper gain, shape, recovery and current
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/shaper.sp

* supply, 1 us ramp
Vdd     vdd      0        PWL(0 0 1u {vdd})
Vish    vdd      vdd_sh   0

* baseline reference from the bench
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k

* CSA side of the shaper input
* The bias sink on iz settles about 60 us after the ramp, so the first pulse
* comes at 70 us. Each pulse carries 20 times the detector charge over 15 ns
* (5 ns edges, 10 ns top), so its amplitude is 20 Q / 15 ns.
Ipz     0        iz       2n
Ccz     iz       0        500f
Iq1     0        iz       PULSE(0 0.3333u 70u 5n 5n 10n 1)
Iq2     0        iz       PULSE(0 1.3333u 85u 5n 5n 10n 1)
Iq3     0        iz       PULSE(0 2.6667u 100u 5n 5n 10n 1)
Iq4     0        iz       PULSE(0 5.3333u 115u 5n 5n 10n 1)

* blocks
Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok  bias
Xshaper vdd_sh 0 iz vsh vcmb vbl vbn vbp               shaper

* loads: discriminator and peak detector inputs, replica node
Cload   vsh      0        100f
Rir     vout_ref ir       1g

.control
save v(vsh) i(Vish)
tran 2n 127u 0 10n

* rest and supply current before the first pulse
meas tran vsh_rest_v avg v(vsh) from=68u to=69.9u
meas tran ish avg i(Vish) from=68u to=69.9u
let shaper_current_ua = ish*1e6

* peaks referred to the level just before each pulse
meas tran base1 find v(vsh) at=69.95u
meas tran base2 find v(vsh) at=84.95u
meas tran base3 find v(vsh) at=99.95u
meas tran base4 find v(vsh) at=114.95u
meas tran top1 max v(vsh) from=70u to=73u
meas tran top2 max v(vsh) from=85u to=88u
meas tran top3 max v(vsh) from=100u to=103u
meas tran top4 max v(vsh) from=115u to=118u
let slope = deriv(v(vsh))
meas tran tpk4 when slope=0 from=115.1u to=118u
let amp1 = (top1 - base1)*1e3
let amp2 = (top2 - base2)*1e3
let amp3 = (top3 - base3)*1e3
let amp4 = (top4 - base4)*1e3
let amp1_mv_fc = amp1/0.25
let amp2_mv_fc = amp2/1
let amp3_mv_fc = amp3/2
let amp4_mv_fc = amp4/4

* least-squares slope over the four charges
let sq = 0.25 + 1 + 2 + 4
let sqq = 0.0625 + 1 + 4 + 16
let sa = amp1 + amp2 + amp3 + amp4
let sqa = 0.25*amp1 + amp2 + 2*amp3 + 4*amp4
let gain_mv_fc = (4*sqa - sq*sa)/(4*sqq - sq*sq)
let offset_mv = (sa - gain_mv_fc*sq)/4
let dev1 = abs(amp1 - gain_mv_fc*0.25 - offset_mv)
let dev2 = abs(amp2 - gain_mv_fc - offset_mv)
let dev3 = abs(amp3 - gain_mv_fc*2 - offset_mv)
let dev4 = abs(amp4 - gain_mv_fc*4 - offset_mv)
let devmax = max(max(dev1, dev2), max(dev3, dev4))
let inl_pct = 100*devmax/(gain_mv_fc*4 + offset_mv)

* peaking time, pulse start to peak
let peaking_ns = (tpk4 - 115u)*1e9

* recovery after the 4 fC pulse, settling 3 us after its start
meas tran low4 min v(vsh) from=116u to=127u
meas tran late4 find v(vsh) at=118u
let undershoot_pct = 100*(base4 - low4)/(top4 - base4)
let settle_pct = 100*abs(late4 - base4)/(top4 - base4)

echo "vsh_rest_v = $&vsh_rest_v"
echo "amp_0p25fc_mv_fc = $&amp1_mv_fc"
echo "amp_1fc_mv_fc = $&amp2_mv_fc"
echo "amp_2fc_mv_fc = $&amp3_mv_fc"
echo "amp_4fc_mv_fc = $&amp4_mv_fc"
echo "gain_mv_fc = $&gain_mv_fc"
echo "inl_pct = $&inl_pct"
echo "peaking_ns = $&peaking_ns"
echo "undershoot_pct = $&undershoot_pct"
echo "settle_pct = $&settle_pct"
echo "shaper_current_ua = $&shaper_current_ua"
.endc
.end
