# LUNEX

LUNEX is a one-channel energy-resolving readout for a pixellated photon-counting X-ray detector in spectral mammography, on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier (CSA) with continuous adaptive reset integrates the detector charge, a scaled copy of its feedback network cancels the pole-zero, and a third-order shaper forms a 0.5 us pulse. A discriminator with a 5-bit trim, found by a successive-approximation search at power-up, flags each photon, and a peak detector holds the pulse height for a 5 pF ADC input.

## 1 Block diagram

The channel is built from the blocks below. Each analog block is one hand-written SPICE subcircuit under `cells/`, and the calibration logic is `rtl/lunex_calib.sv`, run in ngspice through d_cosim.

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

## 2 Results at typical

The table below gives each row of the specification at the typical corner. Every figure comes from the schematic (no block is drawn yet), from `signoff sim signoff/lunex.toml BENCH --corner tt` on the committed cells. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| gain | 63.75 to 86.25 mV/fC | 73.1 mV/fC | linearity |
| inl | at most 1 % | 0.39 % | linearity |
| enc | at most 120 e- | 95 e- (peaking 536 ns) | noise |
| recovery | at most 1 % at 3 us | 0.51 % | recovery |
| undershoot | at most 1 % | 0.17 % | recovery |
| threshold | at most 3 mV after trim | 1.37 mV, worst of 20 fixed-seed samples (untrimmed 0.1 to 14.0 mV, no end code) | trim |
| calibration | at most 300 cycles | 214.5 cycles | channel |
| power | at most 0.4 mW | 0.239 mW | channel |
| function_typical | 0 failed checks | 0 | channel |
| startup | at most 5 us | 2.8 us | startup |
| slow_ramp_calibration (project row) | at most 300 cycles from the end of a 1 ms ramp | 163.5 cycles | slowramp |
| slow_ramp_threshold (project row) | at most 3 mV | 1.21 mV (trim code 16) | slowramp |
| stability (csa, pole, filter, buffer) | at least 45 deg | 81, 50, 66, 90 deg | loops |
| stability (peak) | at least 45 deg | -4.5 deg at 1.3 uA; at rest not readable | loops |

The channel bench held 19.9, 71.0, 142.8, 288.7 and 68.2 mV for 0.25, 1, 2, 4 and 1 fC. The noise bench prints the share of each main source in electrons: leakage 19, Mf 25, Rf1 34, CSA pair 35, filter resistors 31, bias block (vcm and vcmb) 48. The bias share is over its budget of 20 e-, because the vcmb buffer's noise reaches vsh inside the shaper band.

At the other two corners the design is not closed. The table below gives the rows that were run there (schematic, `signoff sim ... --corner`).

| Row | ss_cold | ff_hot |
|---|---|---|
| gain | 45.9 mV/fC | 75.0 mV/fC |
| inl | 14.0 % | 9.0 % |
| enc | no operating point | 105 e- |
| recovery, undershoot | no operating point | 0.17 %, 0.05 % |
| calibration | 219.5 cycles | 218.5 cycles |
| function | 10 failed checks | 9 failed checks |
| startup | 3.5 us | 3.5 us |
| slow_ramp_calibration, slow_ramp_threshold | 163.5 cycles, 0.49 mV | 163.5 cycles, 1.30 mV |
| stability (csa, pole, filter, buffer) | 84, 61, 66, 91 deg | 80, 39, 67, 89 deg |

The CSA settles only 20 to 60 us after a 1 us supply ramp, so at ss_cold the front end has not reached its rest when the charges come, and at ff_hot the peak detector holds small charges low. Both are listed in `signoff/pending`. Figure 1 (`doc/channel_tt.png`, from the channel bench at tt) shows vsh, held, flag and cal_done.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python measurement code uses numpy, scipy, matplotlib and pytest from `requirements.txt`. `.ci/run` installs the Debian and Python packages that it uses and stops on a missing ngspice, signoff or kit.

## 4 Commands

The whole-channel bench at typical, with a plot of vsh, held and flag in `doc/channel_tt.png`:

```
make channel
```

The tests, as CI runs them (pytest of the measurement code, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
make test
```

## 5 Bench CPU time

The table below gives the time of each bench at tt with one ngspice thread (wall time of `signoff sim` on an idle core), beside the plan's estimate.

| Bench | Estimate | Measured |
|---|---|---|
| channel | 3 to 8 min | about 9 min |
| linearity | 3 to 6 min | about 9 min |
| noise | 1 min | 20 s |
| recovery | 1 min | 25 s |
| trim | 1 to 2 min a sample | about 4 min a sample |
| loops | 1 min | 10 s |
| startup | 1 min | 5 s |
| slowramp | not estimated (a clocked 1 ms run: 40 to 80 min) | about 2.2 min |
| model | 3 min | not built |

The slow-ramp bench ramps the supply over 1 ms and starts the clock five cycles before enable, which rises 2 us after the ramp; `signoff sim` took 2 min 16 s of wall time and 2 min 15 s of CPU at tt. The trim row runs 20 samples at tt, so it is the longest part of CI. `make test` runs the sign-off with one job per core; on 8 cores the whole `.ci/run` took about 25 minutes in a clean clone, of which the spec rows took 18 minutes, and ended SIGNOFF OPEN with every open item in `signoff/pending`.
