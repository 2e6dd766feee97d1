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

* unit sink on vbn
* The bias current is taken as the current of one unit sink, as a block sees it.
Vunit   vdd      unit     0
XMunit  unit     vbn      0    0    sg13_lv_nmos  w=1u  l=2u  ng=1

* bias_ok load
XGload  okload   bias_ok  vdd  0    sg13g2_buf_1

.control
set worst = 0
set late  = 0

* fast ramp
tran 10n 60u 0 20n
let iunit = i(Vunit)
let final = iunit[length(iunit) - 1]
let error = abs(iunit / final - 1)
meas tran t90 when v(vdd)=1.08 rise=1
meas tran tsettle when error=0.01 cross=last
meas tran tok when v(bias_ok)=0.6 rise=1
let fast_us = (tsettle - t90) * 1e6
set fast_text = "$&fast_us"
if tok < tsettle
  set late = 1
end

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.06m 0 2u
let iunit = i(Vunit)
let final = iunit[length(iunit) - 1]
let error = abs(iunit / final - 1)
meas tran t90 when v(vdd)=1.08 rise=1
meas tran tsettle when error=0.01 cross=last
meas tran tok when v(bias_ok)=0.6 rise=1
let slow_us = (tsettle - t90) * 1e6
if tok < tsettle
  set late = 1
end

* bias_ok rising before the current settles is a failure, printed as 999.
* The fast-ramp figure is carried as text, because reset drops its vectors.
let fast_us = $fast_text
let start_us = fast_us
if slow_us > fast_us
  let start_us = slow_us
end
if $late = 1
  let start_us = 999
end
echo "start_us = $&start_us"
.endc
.end
