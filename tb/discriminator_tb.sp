lunex discriminator trip points, trim step, hysteresis and delay
* ------------------------------------------------------------------------------
* discriminator_tb.sp  trip points against trim code and mode
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/discriminator.sp

* supply, 1 us ramp
Vdd     vdd      0        PWL(0 0 1u {vdd})
Vidd    vdd      vdd_dut  0

* bias block
Xbias   vdd  0  vcm  vcmb  vout_ref  ir  i20  vbn  vbp  bias_ok  bias
Rir     vout_ref ir       1g
Vi20    i20      0        0.35

* references from the bench
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k

* trim codes and mode
* Eight windows of 41 us from 20 us hold the codes 0, 15, 16 and 31, first with
* cal high and then with cal low. Code 16 with cal low stays on for the pulses.
Vmsb    msb_s    0        PWL(0 0 102u 0 102.001u {vdd} 184u {vdd} 184.001u 0 266u 0 266.001u {vdd})
Vlsb    lsb_s    0        PWL(0 0 61u 0 61.001u {vdd} 102u {vdd} 102.001u 0 143u 0 143.001u {vdd}
+                             184u {vdd} 184.001u 0 225u 0 225.001u {vdd} 266u {vdd} 266.001u 0
+                             307u 0 307.001u {vdd} 348u {vdd} 348.001u 0)
Vcal    cal_s    0        PWL(0 {vdd} 184u {vdd} 184.001u 0)
Rt4     msb_s    trim4    200
Rt3     lsb_s    trim3    200
Rt2     lsb_s    trim2    200
Rt1     lsb_s    trim1    200
Rt0     lsb_s    trim0    200
Rcal    cal_s    cal      200

* shaper output
* Each window ramps 20 mV either side of the ideal trip point at 2 mV/us. After
* 348 us vsh rests at the baseline for four shaped pulses and a 10 mV step.
Vsh     ramp     0        PWL(
+    0.000u  0.0990
+   20.200u  0.0990
+   21.000u  0.0990
+   41.000u  0.1390
+   61.000u  0.0990
+   61.200u  0.1290
+   62.000u  0.1290
+   82.000u  0.1690
+  102.000u  0.1290
+  102.200u  0.1310
+  103.000u  0.1310
+  123.000u  0.1710
+  143.000u  0.1310
+  143.200u  0.1610
+  144.000u  0.1610
+  164.000u  0.2010
+  184.000u  0.1610
+  184.200u  0.1290
+  185.000u  0.1290
+  205.000u  0.1690
+  225.000u  0.1290
+  225.200u  0.1590
+  226.000u  0.1590
+  246.000u  0.1990
+  266.000u  0.1590
+  266.200u  0.1610
+  267.000u  0.1610
+  287.000u  0.2010
+  307.000u  0.1610
+  307.200u  0.1910
+  308.000u  0.1910
+  328.000u  0.2310
+  348.000u  0.1910
+  348.200u  0.1500
+  366.000u  0.1500
+  366.001u  0.1910
+  368.000u  0.1910
+  368.001u  0.1500 )

* shaped pulses, 0.5 us peaking
* A CR-RC3 shape stands in for the shaper: 19 mV (0.25 fC), 40 mV, 75 mV (1 fC)
* and 300 mV (4 fC).
.param tpk=0.5u
.func shape(x) { x > 0 ? pow(x/tpk, 3) * exp(3 - 3*x/tpk) : 0 }
Bpulse  vsh_s    ramp     V = 0.019*shape(time - 349u) + 0.040*shape(time - 353u)
+                           + 0.075*shape(time - 357u) + 0.300*shape(time - 361u)
Rsh     vsh_s    vsh      1k

* device under test
Xdut    vdd_dut  0  vsh  vth  vbl  cal  trim4  trim3  trim2  trim1  trim0  comp  vbn  vbp
+       discriminator

* comp load: kit buffer and pixel counter wire
Xload   comp_b   comp     vdd  0    sg13g2_buf_1
Ccomp   comp     0        5f

.control
save v(vdd) v(vsh) v(vbl) v(vth) v(comp) i(Vidd)
tran 5n 369u 0 20n
let half = vecmax(v(vdd)) / 2

* trip and release per window
* A measure that finds no edge keeps its old value, so each time is preset to
* zero and a window without both edges prints 999.
let k = 0
foreach mode cal run
  foreach code 0 15 16 31
    let ts = 20.5e-6 + 41e-6 * k
    let te = ts + 40.5e-6
    let trise = 0
    let tfall = 0
    meas tran trise when v(comp)=$&half rise=1 from=$&ts to=$&te
    meas tran tfall when v(comp)=$&half fall=1 from=$&ts to=$&te
    let trip = 999
    let hyst = 999
    if trise > 0
      meas tran vrise find v(vsh) at=$&trise
      if k < 4
        meas tran vref find v(vbl) at=$&trise
      else
        meas tran vref find v(vth) at=$&trise
      end
      let trip = (vrise - vref) * 1e3
    end
    if tfall > trise
      meas tran vfall find v(vsh) at=$&tfall
      let hyst = (vrise - vfall) * 1e3
    end
    echo "trip_{$mode}_code{$code}_mv = $&trip"
    if k = 0
      let trip_low = trip
    end
    if k = 2
      let hyst_cal = hyst
      let trip_cal16 = trip
    end
    if k = 3
      let trip_high = trip
    end
    if k = 6
      let hyst_run = hyst
      let trip_run16 = trip
    end
    let k = k + 1
  end
end
let lsb = (trip_high - trip_low) / 31
let mux = trip_run16 - trip_cal16
echo "lsb_mv = $&lsb"
echo "hyst_mv = $&hyst_run"
echo "hyst_cal_mv = $&hyst_cal"
echo "mux_mv = $&mux"

* edges per shaped pulse
* A missing edge leaves the measure at its old value, so each count is built
* from measures preset to zero.
foreach start 348.5 352.5 356.5 360.5
  let ts = $start * 1e-6
  let te = ts + 4e-6
  let edges = 0
  foreach n 1 2 3
    let tedge = 0
    meas tran tedge when v(comp)=$&half rise=$n from=$&ts to=$&te
    if tedge > 0
      let edges = edges + 1
    end
  end
  if $start = 348.5
    echo "edges_19mv = $&edges"
  end
  if $start = 352.5
    echo "edges_40mv = $&edges"
  end
  if $start = 356.5
    echo "edges_75mv = $&edges"
  end
  if $start = 360.5
    echo "edges_300mv = $&edges"
  end
end

* delay at 10 mV overdrive
meas tran tcomp when v(comp)=$&half rise=1 from=366u to=368u
let delay = (tcomp - 366e-6) * 1e9
let overdrive = (0.191 - 0.18) * 1e3 - trip_run16
echo "delay_ns = $&delay"
echo "overdrive_mv = $&overdrive"

* supply current, comp low and comp high
meas tran ilow avg i(Vidd) from=364u to=366u
meas tran ihigh avg i(Vidd) from=367u to=368u
let idd = ilow * 1e6
let idd_high = ihigh * 1e6
echo "idd_ua = $&idd"
echo "idd_high_ua = $&idd_high"
.endc
.end
