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

The table below gives each row of the specification at the typical corner. Every figure comes from the schematic (no block is drawn yet), from `signoff sim signoff/lunex.toml BENCH --corner tt` on the committed cells, except where the CI run is named. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| gain | 63.75 to 86.25 mV/fC | 73.8 mV/fC | linearity |
| inl | at most 1 % | 0.30 % | linearity |
| enc | at most 120 e- | 94.0 e- (peaking 545 ns) | noise |
| recovery | at most 1 % at 3 us | 0.49 % | recovery |
| undershoot | at most 1 % | 0.17 % | recovery |
| threshold | at most 3 mV after trim | 1.39 mV, worst of 20 fixed-seed samples (untrimmed 0.09 to 14.7 mV, no end code), CI run | trim |
| calibration | at most 300 cycles | 212.5 cycles | channel |
| power | at most 0.4 mW | 0.239 mW | channel |
| function_typical | 0 failed checks | 0 | channel |
| startup | at most 5 us | 2.8 us | startup |
| stability (csa, pole, filter, buffer) | at least 45 deg | 77.8, 71.4, 65.4, 90.4 deg | loops |
| stability (peak) | at least 45 deg | -4.5 deg at 1.3 uA, 47 deg at rest, 107 deg in reset | loops |
| slow_ramp_calibration (project row) | at most 300 cycles from the end of a 1 ms ramp | 163.5 cycles | slowramp |
| slow_ramp_threshold (project row) | at most 3 mV | 1.19 mV (trim code 16) | slowramp |
| mismatch_undershoot, _recovery, _inl (project rows) | at most 1 % each, 20 fixed-seed samples | worst of 20: undershoot 0.29 %, recovery 1.07 % (sample 19, not met), INL 0.29 %, CI run | mismatch |

The channel bench held 19.5, 71.1, 143.4, 290.8 and 68.3 mV for 0.25, 1, 2, 4 and 1 fC. The noise bench prints the share of each main source in electrons: leakage 19, Mf 25, Rf1 34, CSA pair 34, filter resistors 30, bias block (vcm and vcmb) 46. The bias share is over its budget of 20 e-, because the vcmb buffer's noise reaches vsh inside the shaper band.

At the other two corners the design is not closed. The table below gives the rows that were run there (schematic, `signoff sim ... --corner`).

| Row | ss_cold | ff_hot |
|---|---|---|
| gain | 67.9 mV/fC | 81.4 mV/fC |
| inl | 1.43 % | 0.59 % |
| enc | 94.8 e- | 94.2 e- |
| recovery, undershoot | 0.32 %, 0.35 % | 0.18 %, 0.05 % |
| calibration | 237.5 cycles | 190.5 cycles |
| function | 3 failed checks | 3 failed checks |
| startup | 3.5 us | 3.5 us |
| stability (csa, pole, filter, buffer) | 80.4, 73.8, 65.6, 91.1 deg | 76.9, 64.9, 67.6, 89.0 deg |
| stability (peak) | 73.4 deg at 1.3 uA, rest not readable | -12.7 deg at 1.3 uA |
| slow_ramp_calibration, slow_ramp_threshold | 163.5 cycles, 0.47 mV | 163.5 cycles, 1.28 mV |

The remaining misses at the corners come from the peak detector. At ss_cold it holds 0.25 to 2 fC peaks 3 to 20 % low, and calibration ends just after the first peak reset because bias_ok comes 9.3 us after the supply. At ff_hot the empty reset leaves held 7 mV above the vsh rest and its tracking loop has a negative margin. Three reworks of the peak detector fixed its margin and droop but failed the whole channel, as the notes describe. The crossing runs and the leakage run are in `doc/crossings.md`. Figure 1 (`doc/channel_tt.png`, drawn by `measure/plot_channel.py` from the channel bench at tt of the CI run) shows vsh, held, flag and cal_done.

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
| channel | 3 to 8 min | about 10 min |
| linearity | 3 to 6 min | about 9 min |
| noise | 1 min | 20 s |
| recovery | 1 min | 25 s |
| trim | 1 to 2 min a sample | about 4 min a sample |
| loops | 1 min | 2.5 to 4 min (a seeded rerun of each deck whose operating point needs it) |
| startup | 1 min | 5 s |
| slowramp | not estimated (a clocked 1 ms run: 40 to 80 min) | 2 min 15 s of CPU |
| mismatch | not estimated | about 30 s a sample, 20 samples |
| model | 3 min | not built |

The slow-ramp bench ramps the supply over 1 ms and starts the clock five cycles before enable, which rises 2 us after the ramp. The trim row runs 20 samples at tt, so it is the longest part of CI. `make test` runs the sign-off with one job per core. On 8 cores the last `.ci/run` in a clean clone took 18 minutes, of which the spec rows took 17.8 minutes, and ended SIGNOFF OPEN with every open item in `signoff/pending`. An earlier clean-clone run of the same benches, with other simulations beside it, took 27 minutes.

`make crossings` runs the block benches at the crossing corners and the leakage run outside CI; its record is `doc/crossings.md`.
