# LUNEX

LUNEX is a one-channel energy-resolving readout for a pixellated photon-counting X-ray detector in spectral mammography, on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier (CSA) with continuous adaptive reset integrates the detector charge, a scaled copy of its feedback network cancels the pole-zero, and a third-order shaper forms a 0.5 us pulse. A discriminator with a 5-bit trim, found by a successive-approximation search at power-up, flags each photon, and a peak detector holds the pulse height for a 5 pF ADC input.

## 1 Block diagram

The channel is built from the blocks below. Each analog block is one hand-written SPICE subcircuit under `cells/`, and the calibration logic is `rtl/lunex_calib.sv`, run in ngspice through d_cosim. The CSA is split into two leaves, the drawn core `csa_core` (amplifier, Cf, Mf, the replica, the twenty Mz and Cz) and the schematic leaf `csa_start` (bias filters and start phase), which `cells/csa.sp` instantiates.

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

## 2 Results

The table below gives each row of the specification and of the project at the three corners. Unless a figure says otherwise it comes from the clean-clone CI run named in section 6, on the schematic of every block, since `signoff/lunex.toml` simulates the schematic of the CSA core (see section 3). Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gain | 63.75 to 86.25 mV/fC | 73.9 | 68.0 | 81.4 | linearity |
| inl | at most 1 % | 0.30 % | **1.44 %** | 0.59 % | linearity |
| enc | at most 120 e- | 93.4 e- | 94.4 e- | 93.6 e- | noise |
| peaking time (printed) | 0.5 us | 544 ns | 656 ns | 450 ns | noise |
| recovery | at most 1 % at 3 us | 0.49 % | 0.31 % | 0.18 % | recovery |
| undershoot | at most 1 % | 0.17 % | 0.35 % | 0.05 % | recovery |
| threshold | at most 3 mV after trim | 1.39 mV, worst of 20 fixed-seed samples at tt (untrimmed 0.09 to 14.7 mV, no end code) | | | trim |
| calibration | at most 300 cycles | 212.5 | 237.5 | 190.5 | channel |
| power | at most 0.4 mW at tt | 0.239 mW | | | channel |
| function_typical, function | 0 failed checks | 0 | **2** | **3** | channel |
| startup | at most 5 us | 2.8 us | 3.5 us | 3.5 us | startup |
| stability (csa, pole, filter, buffer) | at least 45 deg | 76.8, 71.7, 65.3, 90.4 | 79.4, 74.0, 65.6, 91.1 | 76.0, 65.3, 67.5, 89.0 | loops |
| stability (peak) | at least 45 deg | **-4.5** | **no figure** | **-12.7** | loops |
| model, logic bench, reset test, slack, routing | | not built | | | |
| slow_ramp_calibration (project) | at most 300 cycles after a 1 ms ramp | 163.5 | 163.5 | 163.5 | slowramp |
| slow_ramp_threshold (project) | at most 3 mV | 1.19 mV | 0.47 mV | 1.28 mV | slowramp |
| baseline_drift (project) | at most 0.5 mV | **5.55 mV** | **4.94 mV** | **11.9 mV** | channel |
| noise and recovery operating points (project) | at most 3 mV | 0.28 mV | 0.017 mV | 0.010 mV | noise, recovery |
| peak_error, peak_rest, peak_droop (project) | at most 3, 1 and 0.3 mV | **36.7**, 0.74, **3.57** mV | **53.7**, **7.60**, **3.22** mV | **24.8**, **7.50**, **9.16** mV | peak |
| mismatch undershoot, recovery, INL (project) | at most 1 % each, 20 samples at tt | worst 0.23 %, 0.93 %, 0.27 % | | | mismatch |

Bold marks a figure that misses its limit; each is in `signoff/pending`. The stretch rows are printed and gate nothing: ENC misses 80 e- at every corner, and INL meets 0.5 % at tt only. The channel bench held 19.5, 71.1, 143.4, 290.9 and 68.3 mV for 0.25, 1, 2, 4 and 1 fC at tt. The noise bench prints the share of each main source in electrons at tt: leakage 19, Mf 25, Rf1 34, CSA pair 34, filter resistors 30, bias block (vcm and vcmb) 46. The bias share is over its budget of 20 e-, because the vcmb buffer's noise reaches vsh inside the shaper band.

The misses at the corners come from the peak detector. At ss_cold it holds 1 and 2 fC peaks 16 to 20 % low, and at ff_hot the empty reset leaves held 7 mV above the vsh rest. Its tracking loop has a negative margin at 1.3 uA of tracking current. Four reworks are recorded in the notes; the last, rebuilt to the revised plan, reached 76 to 77 deg at every corner but failed the whole channel at tt, so the latch cell stays. The peak resets kick vsh by tens of millivolts, which sets the baseline drift row; from the first search decision to the first peak reset the baseline holds within 0.14 mV at tt and 0.49 mV at ss_cold. The crossing and leakage runs are in `doc/crossings.md`. Figure 1 (`doc/channel_tt.png`, drawn by `measure/plot_channel.py` from a channel bench at tt, schematic) shows vsh, held, flag and cal_done.

## 3 CSA core layout

The CSA core is drawn by `layout/csa.py`, a klayout.db script that places the kit's PCells one at a time and wires them with explicit paths. `make layout` writes `build/layout/csa_core.gds`, which is never committed. The input pair is interdigitated with dummies at both ends, Mf and the twenty Mz share one vgf gate line and one n-well at out with dummies, Mr sits in the same row with a cut gate and its own n-well at vout_ref, and Cf and the twenty Cz are unit capacitors in one array with Cf at its centre and a ring of dummy units. Figure 2 (`doc/csa_layout.png`, drawn by `layout/plot.py`) shows the layout.

`signoff run signoff/csa.toml` checks the drawn core alone. In the CI run of section 6 it passed DRC (kit KLayout deck), LVS and extraction (capacitance only), caught its planted layout fault, and met the recovery row on the extracted core:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| recovery (extracted core) | at most 1 % | 0.25 % | 0.14 % | 0.10 % |
| undershoot, printed beside it (extracted core) | at most 1 % in the models configuration | 0.20 % | 0.30 % | 0.10 % |
| 4 fC peak at vsh (extracted core) | | 297.7 mV | 270.7 mV | 330.0 mV |

The extracted core was also run in the benches of the whole front end, with the layout key on csa_core in scratch runs of `signoff sim signoff/lunex.toml BENCH`. ENC was 96.1 e- at tt and 96.6 e- at ss_cold (ff_hot not run), the CSA loop had 89.0 deg of margin at tt, and the 20-sample mismatch run at tt met its three rows (worst recovery 0.52 %, undershoot 0.29 %, INL 0.21 %). The channel at tt failed its empty-reset check (held 1.19 mV from the vsh rest 1 us after the reset, against 1 mV), because held still moves after the latch peak detector is released. The models configuration therefore keeps the schematic core, and the case is listed in `signoff/pending`.

## 4 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python measurement code uses numpy, scipy, matplotlib and pytest from `requirements.txt`. `.ci/run` installs the Debian and Python packages that it uses and stops on a missing ngspice, signoff or kit.

## 5 Commands

The whole-channel bench at typical, with a plot of vsh, held and flag in `doc/channel_tt.png`. It builds the layout and the Python environment it needs, and it exits non-zero while a row of the channel bench is missed (baseline_drift is listed in `signoff/pending`):

```
make channel
```

The tests, as CI runs them (pytest of the measurement code, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
make test
```

## 6 Bench CPU time and CI

The table below gives the time of each bench at tt with one ngspice thread, beside the plan's estimate. The channel and linearity figures come from the CI run below, where they ran beside other simulations; the rest were measured on an idle core.

| Bench | Estimate | Measured |
|---|---|---|
| channel (60 us) | 3 to 8 min | about 20 min in CI |
| linearity | 3 to 6 min | about 25 min in CI |
| noise | 1 min | 20 s |
| recovery | 1 min | 25 s |
| trim | 1 to 2 min a sample | about 4 min a sample |
| loops | 1 min | 2.5 to 4 min (a seeded rerun of each deck whose operating point needs it) |
| startup | 1 min | 5 s |
| slowramp | not estimated (a clocked 1 ms run: 40 to 80 min) | 2 min 15 s of CPU |
| mismatch | not estimated | about 30 s a sample, 20 samples |
| peak | not estimated | about 1 min |
| model | 3 min | not built |

The slow-ramp bench ramps the supply over 1 ms and starts the clock five cycles before enable, which rises 2 us after the ramp. `make test` runs the sign-off of each configuration with one job per core.

The last `.ci/run`, on a clean clone of commit 934b26d with an empty HOME on 8 cores, exited 0 after 48.9 minutes: pytest passed 40 tests, `signoff run signoff/csa.toml` ended SIGNOFF PASS in about 4 minutes, and `signoff run signoff/lunex.toml` ended SIGNOFF OPEN (spec 20 of 33 items, 40.9 minutes; the planted circuit fault caught) with every open item in `signoff/pending`. That is over the 30 minutes that CI aims at, mostly because the 60 us channel bench and the linearity bench each take about 20 minutes and start late in the queue; the case is listed in `signoff/pending`.

`make crossings` runs the block benches at the crossing corners and the leakage run outside CI; its record is `doc/crossings.md`.
