startup of the bias block with a fast and a slow supply ramp
* ------------------------------------------------------------------------------
* startup.sp  bias start-up time after the supply ramp
* ------------------------------------------------------------------------------
.include ../cells/bias.sp

* supply ramp
.param tramp=1u
Vdd     vdd      0        PWL(0 0 {tramp} {vdd})

* device under test
Xbias   vdd  0  vcm  vcmb  vout_ref  ir  i20  vbn  vbp  bias_ok  bias

* loads, estimated
* The CSA holds ir near vcm, so both sinks work at 0.35 V.
Ccm     vcm      0        3p
Rcmb    vcmb     vbl      1meg
Vbl     vbl      0        0.15
Vir     ir_load  0        0.35
Vmir    ir_load  ir       0
Vi20    i20      0        0.35

* unit sink on vbn and unit source on vbp
Vunit   vdd      unit     0
XMunit  unit     vbn      0    0    sg13_lv_nmos  w=1u  l=2u  ng=1
Vunitp  unitp    0        0
XMunitp unitp    vbp      vdd  vdd  sg13_lv_pmos  w=4u  l=2u  ng=1

* bias_ok load
XGload  okload   bias_ok  vdd  0    sg13g2_buf_1

.control
set late = 0

* Each output gets an error scaled so that 1 is the edge of its band: 1 % of
* the final value for the currents, 1 mV for vcm, vcmb and vout_ref. A part
* is the last time its error crosses 1, counted from the end of the ramp.

* fast ramp
tran 10n 40u 0 20n
let n   = length(time) - 1
let in  = i(Vunit)
let ip  = i(Vunitp)
let ir1 = i(Vmir)
let ir2 = i(Vi20)
let e1 = abs(in / in[n] - 1) / 0.01
let e2 = abs(ip / ip[n] - 1) / 0.01
let e3 = abs(ir1 / ir1[n] - 1) / 0.01
let e4 = abs(ir2 / ir2[n] - 1) / 0.01
let e5 = abs(v(vcm) - v(vcm)[n]) / 0.001
let e6 = abs(v(vcmb) - v(vcmb)[n]) / 0.001
let e7 = abs(v(vout_ref) - v(vout_ref)[n]) / 0.001
let units = (e1 + e2 + abs(e1 - e2)) / 2
let sinks = (e3 + e4 + abs(e3 - e4)) / 2
let vcms  = (e5 + e6 + abs(e5 - e6)) / 2
meas tran t_units when units=1 cross=last
meas tran t_sinks when sinks=1 cross=last
meas tran t_vcm   when vcms=1  cross=last
meas tran t_ref   when e7=1    cross=last
let v90 = 0.9 * v(vdd)[n]
meas tran t90 when v(vdd)=$&v90 rise=1
let vhalf = 0.5 * v(vdd)[n]
meas tran tok when v(bias_ok)=$&vhalf rise=last
let fast_units_us    = (t_units - 1u) * 1e6
let fast_sinks_us    = (t_sinks - 1u) * 1e6
let fast_vcm_us      = (t_vcm - 1u) * 1e6
let fast_vout_ref_us = (t_ref - 1u) * 1e6
let fast_us = fast_units_us
if fast_sinks_us > fast_us
  let fast_us = fast_sinks_us
end
if fast_vcm_us > fast_us
  let fast_us = fast_vcm_us
end
if fast_vout_ref_us > fast_us
  let fast_us = fast_vout_ref_us
end
let ok_after_90_us = (tok - t90) * 1e6
let ok_margin_us   = (tok - 1u) * 1e6 - fast_us
let ir_pa     = ir1[n] * 1e12
let i20_ratio = -ir2[n] / ir1[n]
let idd_ua    = (-i(Vdd)[n] - in[n] - ip[n]) * 1e6
echo "fast_units_us = $&fast_units_us"
echo "fast_sinks_us = $&fast_sinks_us"
echo "fast_vcm_us = $&fast_vcm_us"
echo "fast_vout_ref_us = $&fast_vout_ref_us"
echo "fast_settle_us = $&fast_us"
echo "fast_bias_ok_us = $&ok_after_90_us"
echo "bias_ok_margin_us = $&ok_margin_us"
echo "ir_pa = $&ir_pa"
echo "i20_ratio = $&i20_ratio"
echo "idd_ua = $&idd_ua"
set fast_text = "$&fast_us"
if ok_margin_us < 0
  set late = 1
end
if ok_after_90_us > 10
  set late = 1
end

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.04m 0 1u
let n   = length(time) - 1
let in  = i(Vunit)
let ip  = i(Vunitp)
let ir1 = i(Vmir)
let ir2 = i(Vi20)
let e1 = abs(in / in[n] - 1) / 0.01
let e2 = abs(ip / ip[n] - 1) / 0.01
let e3 = abs(ir1 / ir1[n] - 1) / 0.01
let e4 = abs(ir2 / ir2[n] - 1) / 0.01
let e5 = abs(v(vcm) - v(vcm)[n]) / 0.001
let e6 = abs(v(vcmb) - v(vcmb)[n]) / 0.001
let e7 = abs(v(vout_ref) - v(vout_ref)[n]) / 0.001
let m1 = (e1 + e2 + abs(e1 - e2)) / 2
let m2 = (e3 + e4 + abs(e3 - e4)) / 2
let m3 = (e5 + e6 + abs(e5 - e6)) / 2
let m4 = (m1 + m2 + abs(m1 - m2)) / 2
let m5 = (m3 + e7 + abs(m3 - e7)) / 2
let error = (m4 + m5 + abs(m4 - m5)) / 2
meas tran tsettle when error=1 cross=last
let slow_us = (tsettle - 1m) * 1e6
echo "slow_settle_us = $&slow_us"

* An output settled before the ramp ends counts as 0. bias_ok rising before
* the outputs settle on the fast ramp, or later than 10 us after 90 % of the
* supply, is a failure, printed as 999. The fast-ramp figure is carried as
* text, because reset drops its vectors.
let fast_us = $fast_text
let start_us = 0
if fast_us > start_us
  let start_us = fast_us
end
if slow_us > start_us
  let start_us = slow_us
end
if $late = 1
  let start_us = 999
end
echo "start_us = $&start_us"
.endc
.end
