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
Ccm     vcm      0        3p
Rcmb    vcmb     vbl      1meg
Vbl     vbl      0        0.15
Vir     ir_load  0        0.25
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

* Every output is judged by one combined error: currents against 1 % of their
* final value and vcm, vcmb and vout_ref against 1 mV, each scaled so that 1
* means the edge of its band.

* fast ramp
tran 10n 40u 0 20n
let in  = i(Vunit)
let ip  = i(Vunitp)
let ir1 = i(Vmir)
let ir2 = i(Vi20)
let e1 = abs(in / in[length(in) - 1] - 1) / 0.01
let e2 = abs(ip / ip[length(ip) - 1] - 1) / 0.01
let e3 = abs(ir1 / ir1[length(ir1) - 1] - 1) / 0.01
let e4 = abs(ir2 / ir2[length(ir2) - 1] - 1) / 0.01
let e5 = abs(v(vcm) - v(vcm)[length(in) - 1]) / 0.001
let e6 = abs(v(vcmb) - v(vcmb)[length(in) - 1]) / 0.001
let e7 = abs(v(vout_ref) - v(vout_ref)[length(in) - 1]) / 0.001
let m1 = (e1 + e2 + abs(e1 - e2)) / 2
let m2 = (e3 + e4 + abs(e3 - e4)) / 2
let m3 = (e5 + e6 + abs(e5 - e6)) / 2
let m4 = (m1 + m2 + abs(m1 - m2)) / 2
let m5 = (m3 + e7 + abs(m3 - e7)) / 2
let error = (m4 + m5 + abs(m4 - m5)) / 2
let v90 = 0.9 * v(vdd)[length(in) - 1]
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran tsettle when error=1 cross=last
let vhalf = 0.5 * v(vdd)[length(in) - 1]
meas tran tok when v(bias_ok)=$&vhalf rise=last
let fast_us = (tsettle - 1u) * 1e6
let ok_after_90_us = (tok - t90) * 1e6
echo "fast_settle_us = $&fast_us"
echo "fast_bias_ok_us = $&ok_after_90_us"
set fast_text = "$&fast_us"
if tok < tsettle
  set late = 1
end
if ok_after_90_us > 10
  set late = 1
end

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.04m 0 1u
let in  = i(Vunit)
let ip  = i(Vunitp)
let ir1 = i(Vmir)
let ir2 = i(Vi20)
let e1 = abs(in / in[length(in) - 1] - 1) / 0.01
let e2 = abs(ip / ip[length(ip) - 1] - 1) / 0.01
let e3 = abs(ir1 / ir1[length(ir1) - 1] - 1) / 0.01
let e4 = abs(ir2 / ir2[length(ir2) - 1] - 1) / 0.01
let e5 = abs(v(vcm) - v(vcm)[length(in) - 1]) / 0.001
let e6 = abs(v(vcmb) - v(vcmb)[length(in) - 1]) / 0.001
let e7 = abs(v(vout_ref) - v(vout_ref)[length(in) - 1]) / 0.001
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
