# LUNEX

LUNEX is a one-channel energy-resolving readout for a pixellated photon-counting X-ray detector in spectral mammography, on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier (CSA) with continuous adaptive reset integrates the detector charge, a scaled copy of its feedback network cancels the pole-zero, and a third-order shaper forms a 0.5 us pulse. A discriminator with a 5-bit trim, found by a successive-approximation search at power-up, flags each photon, and a peak detector holds the pulse height for a 5 pF ADC input.

## 1 Block diagram

The channel is built from the blocks below. Each analog block is one hand-written SPICE subcircuit under `cells/`, and the calibration logic is `rtl/lunex_calib.sv`, run in ngspice through d_cosim. The CSA is split into two leaves, the drawn core `csa_core` (amplifier, Cf, Mf, the replica, the twenty Mz and Cz) and the schematic leaf `csa_start` (bias filters, start phase and the high clamp, which feeds the input at power-up and is cut when the start phase ends), which `cells/csa.sp` instantiates.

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

### 1.1 Operating conditions

The supply runs from 1.08 to 1.32 V and the temperature from 0 to 70 C. The input charge is negative (electron collection), so the CSA output rises with each photon. The channel does not process positive charge.

The references vbl and vth come from the bench through 1 kohm. Every figure in this document holds at vbl = 0.15 V with vth 30 mV above it. With vbl at mid-supply the peak detector clips, because its PMOS inputs and those of the discriminator lose their headroom.

Enable may be tied high only where the supply ramp ends before the settle count ends (ramps of up to 10 us). On a slower ramp enable must rise after the supply has settled, because with enable tied high the trim search runs while the supply is still rising and trims to a shifted baseline. With enable tied high a 100 us ramp fails. The slow-ramp bench raises enable after a 1 ms ramp.

## 2 Results

The table below gives each row of the specification and of the project at the three corners. `signoff/lunex.toml` simulates the extracted CSA core (capacitance only) and the schematic of every other block, so every figure of a bench that holds the CSA comes from the extracted core. The figures come from the clean-clone CI run named in section 6, and the same figures were printed by single-bench `signoff sim` runs of the same cells before it. Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| gain | 63.75 to 86.25 mV/fC | 74.6 | 67.7 | 82.7 | linearity, extracted CSA |
| inl | at most 1 % | 0.18 % | 0.37 % | 0.33 % | linearity, extracted CSA |
| enc | at most 120 e- | 89.9 e- | 91.4 e- | 88.9 e- | noise, extracted CSA |
| peaking time (printed) | 0.5 us | 571 ns | 684 ns | 473 ns | noise, extracted CSA |
| recovery | at most 1 % at 3 us | 0.27 % | 0.07 % | 0.26 % | recovery, extracted CSA |
| undershoot | at most 1 % | 0.20 % | 0.30 % | 0.11 % | recovery, extracted CSA |
| threshold | at most 3 mV after trim | 1.39 mV, worst of 20 fixed-seed samples at tt (untrimmed 0.09 to 14.7 mV, no end code) | | | trim, schematic |
| calibration | at most 300 cycles | 211.5 | 236.5 | 190.5 | channel, extracted CSA |
| power | at most 0.4 mW at tt | 0.242 mW | | | channel, extracted CSA |
| function_typical, function | 0 failed checks | 0 | 0 | 0 | channel, extracted CSA |
| startup | at most 5 us | 2.8 us | 3.5 us | 3.5 us | startup, schematic |
| stability (csa, pole, filter, buffer) | at least 45 deg | 89.3, 66.2, 64.0, 89.9 | 90.2, 69.4, 63.2, 90.9 | 88.2, 61.6, 69.8, 88.4 | loops, extracted CSA |
| stability (peak) | at least 45 deg | 63.6 | 67.8 | 68.8 | loops, schematic |
| stability (vcmb) | at least 45 deg | 87.1 | 93.0 | 79.2 | loops, extracted CSA |
| model, logic bench, reset test, slack, routing | | not built | | | |
| baseline_drift (project) | at most 0.5 mV | 0.25 mV | 0.19 mV | 0.36 mV | channel, extracted CSA |
| noise and recovery operating points (project) | at most 3 mV | 0.87 mV | 0.019 mV | 0.0005 mV | noise, recovery, extracted CSA |
| peak_error, peak_rest, peak_droop (project) | at most 3, 1 and 0.3 mV | 1.72, 0.38, 0.18 mV | 2.57, 0.68, 0.21 mV | 1.71, 0.07, 0.14 mV | peak, schematic |
| slow_ramp_calibration, slow_ramp_threshold (project) | at most 300 cycles, 3 mV | 163.5, 1.19 mV | 163.5, 0.47 mV | 163.5, 1.28 mV | slowramp, schematic |
| mismatch undershoot, recovery, INL (project) | at most 1 % each, 20 samples at tt | worst 0.33 %, 0.49 %, 0.16 % | | | mismatch, extracted CSA |

The rows below hold the end of the supply and temperature ranges, 1.08 V and 70 C, at each process corner with the passives of that corner. There the PTAT vout_ref lifts the CSA output and the CSA settles slowest after power-up. The early bench runs the whole channel with its logic as the channel bench does, and puts 0.25, 0.5, 1, 2, 3 and 4 fC every 8 us from 28 us, 3.5 to 8.5 us after calibration ends.

| Row (project), at 1.08 V and 70 C | Limit | tt | ss | ff | Bench, netlist |
|---|---|---|---|---|---|
| recovery_low_hot, undershoot_low_hot | at most 1 % each | 0.04 %, 0.08 % | 0.03 %, 0.08 % | 0.23 %, 0.15 % | recovery, extracted CSA |
| early_gain, early_inl | 63.75 to 86.25 mV/fC, at most 1 % | 74.4, 0.09 % | 67.9, 0.10 % | 81.7, 0.10 % | early, extracted CSA |

Every row above is met. The stretch ENC of 80 e- is missed at every corner, and the stretch INL of 0.5 % is met at every corner. The noise bench prints the share of each main source in electrons at tt: leakage 19, Mf 26, Rf1 34, CSA pair 37, filter resistors 30, bias block (vcm and vcmb) 32. The bias share is over its budget of 20 e-, because the vcmb buffer's noise reaches vsh inside the shaper band. The planted fault of the shaper pole stage (a 0.6 pF Miller capacitor) is no longer caught, because it leaves 52.8 deg at ff_hot now that the vcmb buffer, which drives the pole stage's + input, no longer peaks near its crossover. It is listed in `signoff/pending`, and a planted fault of the vcmb buffer's nulling resistor guards the new stability row.

The high clamp of the CSA feeds the input at power-up, while the output sits near vdd and the reset is still off. It is cut when the start phase ends, 8.6 to 13.3 us after the ramp and before calibration ends, because at 1.08 V and 70 C its subthreshold current at the top of a 4 fC pulse put a charge on the input that no Mz copies. A floor device on the replica gate keeps the replica loop from running away at 1.08 V, where vcm is still rising when the hold on the replica node ends. The note on the CSA high clamp at 1.08 V and 70 C gives the attempts and the runs. A charge that drives the CSA output to vdd is therefore no longer clamped after the start phase. After a 20 fC charge the output dipped 0.23 V below its rest before it recovered (scratch run at ff, 1.32 V, 70 C, schematic, before the floor device was added), and no row covers such an overload.

The peak detector is the classical configuration in its current-mode form. A one-stage PMOS-input amplifier sends its output current, on top of a standing current, into a small NMOS diode, whose copy sinks it from a small PMOS diode node fed with a slightly larger standing current. The tracker mirrors that node onto Ch = 2 pF, so the loop is one integrator whose crossover does not follow the tracking current, and the excess current turns the tracker off after the peak. peak_reset clears Ch to vss with the tracker gate held at vdd, and the loop charges Ch to the vsh rest after the release. The note on the current-mode peak detector gives its hand calculations, and the notes on the latch cell record the four reworks of the cell that it replaces. The channel bench held 17.9, 73.6, 148.4, 297.9 and 72.6 mV for 0.25, 1, 2, 4 and 1 fC at tt. Figure 1 (`doc/channel_tt.png`, drawn by `measure/plot_channel.py` from a channel bench at tt) shows vsh, held, flag and cal_done.

## 3 CSA core layout

The CSA core is drawn by `layout/csa.py`, a klayout.db script that places the kit's PCells one at a time and wires them with explicit paths. `make layout` writes `build/layout/csa_core.gds`, which is never committed. The input pair is interdigitated with dummies at both ends, Mf and the twenty Mz share one vgf gate line and one n-well at out with dummies, Mr sits in the same row with a cut gate and its own n-well at vout_ref, with the floor device Mq on its gate beside it in that well, and Cf and the twenty Cz are unit capacitors in one array with Cf at its centre and a ring of dummy units. Figure 2 (`doc/csa_layout.png`, drawn by `layout/plot.py`) shows the layout.

`signoff run signoff/csa.toml` checks the drawn core alone. In the CI run of section 6 it ended SIGNOFF PASS. It passed DRC (kit KLayout deck), LVS and extraction (capacitance only), caught its planted layout fault, and met the recovery row on the extracted core:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| recovery (extracted core) | at most 1 % | 0.27 % | 0.06 % | 0.26 % |
| undershoot, printed beside it (extracted core) | at most 1 % in the models configuration | 0.20 % | 0.29 % | 0.11 % |
| 4 fC peak at vsh (extracted core) | | 299.5 mV | 272.6 mV | 330.3 mV |

The models configuration `signoff/lunex.toml` carries the same layout key on csa_core, so every row of section 2 whose bench holds the CSA runs on the extracted core. The latch peak detector had kept it on the schematic, because held still moved after its release and the channel's empty-reset check missed by 0.19 mV.

## 4 Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python measurement code uses numpy, scipy, matplotlib and pytest from `requirements.txt`. `.ci/run` installs the Debian and Python packages that it uses and stops on a missing ngspice, signoff or kit.

## 5 Commands

The whole-channel bench at typical, with a plot of vsh, held and flag in `doc/channel_tt.png`. It builds the layout and the Python environment it needs, and it exits non-zero when a row of the channel bench is missed at tt:

```
make channel
```

The tests, as CI runs them (pytest of the measurement code, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
make test
```

## 6 Bench CPU time and CI

The table below gives the user CPU time of one run of each long bench at tt with one ngspice thread, on the extracted CSA core, before and after the clock of the logic was limited to where the logic uses it (see the note on bench time).

| Bench | Before | After |
|---|---|---|
| channel (60 us) | 739 s | 477 s |
| linearity | 740 s | 162 s |
| trim, a sample | 200 s | 92 s |

The other benches were not timed again. The early bench took 400 to 510 s of user CPU time a run in single-bench `signoff sim` runs at 1.08 V and 70 C. `make test` runs the sign-off of each configuration with one job per core.

The last `.ci/run`, on a clean clone of commit ac88186 with an empty HOME on 8 cores, exited 0 after 28.6 minutes of wall time and 155 CPU minutes. pytest passed 86 tests, `signoff run signoff/csa.toml` ended SIGNOFF PASS, and `signoff run signoff/lunex.toml` ended SIGNOFF OPEN (spec 32 of 38 items in 22.7 minutes, the planted vcmb fault caught and the shaper fault missed in 4.7 minutes) with every open item in `signoff/pending`. The figures of section 2 are those of this run, and the clean-clone runs of commits 40802dc and e88f4ec printed the same figures. `make channel` on a fresh clone of e88f4ec with an empty HOME exited 0 with no failed check at tt.

`make crossings` runs the block benches at the crossing corners and the leakage run outside CI; its record is `doc/crossings.md`.
