# LUNEX

LUNEX is a one-channel energy-resolving readout for a pixellated photon-counting X-ray detector in spectral mammography, on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier (CSA) with continuous adaptive reset integrates the detector charge, a scaled copy of its feedback network cancels the pole-zero, and a third-order shaper forms a 0.5 us pulse. A discriminator with a 5-bit trim, found by a successive-approximation search at power-up, flags each photon, and a peak detector holds the pulse height for a 5 pF ADC input.

## 1 Block diagram

The channel is built from the blocks below.

```
 in --[csa: folded cascode, Cf || Mf, replica Mr]--[Mz x20 || Cz x20]--[shaper: pole + MFB filter]--+-- vsh
                                                                                                    |
                  +---------------------------------------------------------------------------------+
                  |                                                   |
 [discriminator: comparator, 5-bit trim DAC, hysteresis, mux]   [peak_detector: amp, tracker, Ch, reset, buffer]-- held
                  | comp                                                          ^ peak_reset
 clk, enable --> [calib logic (rtl/lunex_calib.sv, d_cosim)] --> trim[4:0], cal, cal_done, flag
 [bias: beta multiplier, start-up] --> vbn, vbp, vcm, vcmb, vout_ref, Ir, 20 Ir, bias_ok
```

## 2 State of the design

The table below lists what exists and what each figure comes from. Every figure is from the schematic, at the typical corner, from `signoff sim signoff/lunex.toml BENCH --corner tt`.

| Part | State | Figure |
|---|---|---|
| bias (cells/bias.sp) | first cut, transistors | startup bench: bias_ok rises at 2.3 us, current settles within 1 % at 4.4 us on the 1 us ramp; 65 us after 90 % of the supply on the 1 ms ramp; row missed (bench prints 999) |
| calibration logic (rtl/lunex_calib.sv) | written, runs in d_cosim | 144 clock cycles from reset release to cal_done in an Icarus run with a behavioural comparator (not committed as a bench) |
| csa, shaper, discriminator, peak_detector | not built | none |
| channel top (cells/lunex.sp, cells/calib.sp) | written, not simulated | none |
| benches channel, linearity, trim, startup | written; only startup has run | see above |
| benches noise, recovery, loops, model | not written | none |

Every row that is not met and every part not built is listed in signoff/pending, which CI prints.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python measurement code uses numpy, scipy, matplotlib and pytest from requirements.txt.

## 4 Commands

The whole-channel bench at typical, with a plot of vsh, held and flag in doc/channel_tt.png:

```
make channel
```

The tests, as CI runs them (pytest of the measurement code, then `signoff run` on each configuration in signoff/, then the pending list):

```
make test
```

## 5 Bench CPU time

The table below gives the CPU time of each bench at tt with one ngspice thread, beside the plan's estimate.

| Bench | Estimate | Measured |
|---|---|---|
| channel | 3 to 8 min | not run, cells missing |
| linearity | 3 to 6 min | not run, cells missing |
| noise | 1 min | bench not written |
| recovery | 1 min | bench not written |
| trim | 1 to 2 min a sample | not run, cells missing |
| loops | 1 min | bench not written |
| startup | 1 min | about 1 min (wall time of `signoff sim` at tt) |
| model | 3 min | not built |
