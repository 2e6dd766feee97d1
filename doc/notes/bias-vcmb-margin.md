# Bias: vcmb buffer phase margin

The vcmb buffer of the bias block is a two-stage Miller amplifier in unity gain. Its PMOS pair (XMb1, XMb2) drives the mirror loads XMbl1 and XMbl2, and the NMOS output stage XMbo, with the XMbp source, drives vcmb. vcmb carries the gate of XMp2, the non-inverting input of the shaper pole stage, and through XCref (10 pF) the vref2 divider with the gate of XMf2. The loops bench opens the buffer at the gate of XMb1 in the powered-up front end, with this load in place.

## 1 Case

With XCbm at 0.49 pF and XRbm at 10 kohm the buffer was underdamped at every corner. The loops bench (extracted CSA, `signoff sim`) printed the margins below.

| Corner | pm_vcmb_deg | Crossing |
|---|---|---|
| tt | 24.73 | 8.2 MHz |
| ss_cold | 29.91 | 7.1 MHz |
| ff_hot | 19.42 | 9.6 MHz |

A 20 fC, 10 ns current kick into vcmb (the kick deck, run with plain ngspice on the extracted CSA netlist of a loops run, schematic of every other block) rang with a half-cycle ratio of 0.60 at tt, 0.53 at ss_cold and 0.66 at ff_hot, a damping of 0.16, 0.20 and 0.13. A second-order loop with that damping has 18, 22 and 15 deg of margin, a little under what the loops bench reads. A closed-loop AC run of the same front end with a current source on vcmb (a scratch copy of the loops deck, not a bench) showed an output impedance peak of 55.8 kohm at 8.7 MHz at tt, about 2.3 times the reactance of the 0.75 pF load there.

## 2 Cause

Two effects meet at the crossing. The operating point at tt (loops deck) gives these figures.

| Quantity | tt |
|---|---|
| gm of XMb1 at 1.8 uA | 36.8 uS |
| gm of XMbo at 2.8 uA | 55.2 uS (1/gm = 18 kohm) |
| gm of XMbl1 | 21.4 uS |
| gate capacitance on bd1 (XMbl1, XMbl2) | 0.44 pF |
| gate capacitance on vcmb (XMp2, XMf2) | 0.36 pF, 0.38 pF |

The 10 kohm nulling resistor is below 1/gm of XMbo, so the compensation zero lay in the right half-plane, near 40 MHz. The long mirror loads, sized for the noise of vcmb, put a pole near 7.7 MHz on bd1, right at the crossing. Both took phase from a loop whose output pole, set by the 0.75 pF of shaper gates, was already near 11 MHz.

## 3 Fix

XRbm is now 41 kohm (rppd, 1 um by 160 um), about twice 1/gm of XMbo, so the zero lies in the left half-plane near 8 MHz and makes up for the mirror pole. XCbm is now 0.94 pF (25 um by 25 um), which brings the crossing down to 5 to 7 MHz. The fix is the first attempt on the row. No bias current changed, so the supply power is the same. The area of XCbm rises from 324 to 625 um2.

The candidates below were compared in scratch runs of the loops deck of the vcmb loop (extracted CSA).

| XCbm | XRbm | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.49 pF | 10 kohm | 24.7 deg | 29.9 deg | 19.4 deg |
| 0.49 pF | 41 kohm | 61.3 deg | | 53.4 deg |
| 0.94 pF | 31 kohm | 75.3 deg | 80.7 deg | 68.1 deg |
| 0.73 pF | 36 kohm | 72.4 deg | 78.6 deg | 64.5 deg |
| 0.94 pF | 41 kohm | 87.1 deg | 93.0 deg | 79.2 deg |
| 0.94 pF | 61 kohm | 83.9 deg | | 80.8 deg |

The kept pair gives the widest margin with a loop gain that still falls steadily through the crossing. At 61 kohm the zero flattens the gain between 3 and 10 MHz, and the crossing then moves with small changes of the gain.

## 4 Runs

Every run below was made with `signoff sim signoff/lunex.toml` on the extracted CSA and the schematic of every other block, except where a row says otherwise. The crossings are taken with `--at vdd=1.08 --at temp=70` and, for ff at 1.32 V and 0 C, `--corner ff_hot --at temp=0`.

The loops bench gave these margins with the fix.

| Corner | vcmb | pole | filter | csa | buffer | peak |
|---|---|---|---|---|---|---|
| tt | 87.07 | 66.26 | 64.04 | 89.27 | 89.9 | 63.61 |
| ss_cold | 92.99 | 69.44 | 63.21 | 90.15 | 90.89 | 67.81 |
| ff_hot | 79.22 | 61.66 | 69.81 | 88.17 | 88.37 | 68.81 |
| tt, 1.08 V, 70 C | 84.77 | 64.84 | 68.79 | 90.04 | 88.77 | |
| ss, 1.08 V, 70 C | 89.85 | 67.65 | 68.18 | 90.32 | 90.29 | |
| ff, 1.08 V, 70 C | 78.86 | 61.5 | 70.25 | 89.47 | 89.09 | |
| ff, 1.32 V, 0 C | 82.63 | 63.66 | 62.05 | 87.77 | 88.65 | 58.46 |

The pole and filter stages lost 1 to 3.5 deg at the three corners (before: pole 67.36, 70.34, 62.86 and filter 67.58, 66.05, 70.99 deg), because both see the output impedance of the buffer at their + inputs. At 1.08 V and 70 C the peak loop at the 2.6 uA tracking current has no crossing, so no peak margin is printed there. It had none before the fix either (scratch run of the same deck at tt, 1.08 V, 70 C), and the peak deck does not load vcmb.

The kick deck gave this response with the fix (plain ngspice, as in section 1). The first swing is the charge on the load during the kick, and the second is the undershoot that follows it.

| Corner | First swing | Second swing | At 100 ns | At 300 ns |
|---|---|---|---|---|
| tt, before | 17.95 mV | -10.78 mV | 5.82 mV | -1.01 mV |
| tt | 16.83 mV | -4.78 mV | -0.25 mV | 0.00 mV |
| ss_cold, before | 18.59 mV | -9.88 mV | 2.73 mV | -0.66 mV |
| ss_cold | 17.58 mV | -4.44 mV | -0.43 mV | -0.01 mV |
| ff_hot, before | 17.30 mV | -11.50 mV | 8.14 mV | 1.12 mV |
| ff_hot | 16.16 mV | -5.08 mV | 0.06 mV | 0.00 mV |

With the fix there is one undershoot of 0.25 to 0.31 of the first swing and then a return without a further extreme, so the second-order reading of the deck no longer applies. The closed-loop output impedance peaks at 15.7 kohm at 11 MHz at tt (scratch AC run as in section 1).

The other benches gave these figures with the fix.

| Bench, figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise, enc_e | 90.48 e- | 91.94 e- | 89.57 e- |
| noise, bias share | 32.54 e- | 32.33 e- | 32.48 e- |
| recovery, settle_pct | 0.376 % | 0.169 % | 0.316 % |
| recovery, undershoot_pct | 0.171 % | 0.305 % | 0.089 % |
| recovery at 1.08 V, 70 C, settle_pct | 3.18 % | 2.45 % | 2.99 % |
| recovery at 1.08 V, 70 C, undershoot_pct | 4.22 % | 2.47 % | 5.81 % |
| startup, start_us | 2.80 us | 3.54 us | 3.53 us |
| slowramp, cal_cycles | 163.5 | 163.5 | 163.5 |
| slowramp, error_mv | 1.19 mV | 0.47 mV | 1.28 mV |
| channel, power_mw | 0.242 mW | | |
| channel, errors, cal_cycles | 0, 212.5 | 1, 237.5 | |
| linearity, gain_mv_fc, inl_pct | 74.02, 0.216 % | | |
| mismatch, worst undershoot, recovery, INL of 20 samples | 0.238, 0.639, 0.144 % | | |
| shaper_tb (crossings configuration), gain_mv_fc | 75.78 | 68.50 | 84.08 |
| shaper_tb, inl_pct | 0.060 % | 0.046 % | 0.161 % |
| shaper_tb, undershoot_pct | 0.084 % | 0.068 % | 0.094 % |

Before the fix the noise bench gave 96.23 e- at tt with a bias share of 46.25 e-. The share falls by 14 e-, most likely because the buffer noise no longer peaks near 9 MHz, where the filter stage passes vref2, and so vcmb, to vsh with little attenuation. The recovery bench at 1.08 V and 70 C gave 3.12, 2.51 and 2.99 % settling and 4.12, 2.54 and 5.81 % undershoot before the fix. The failed check of the channel bench at ss_cold is the known one, the 1 fC charge at 55.5 us with 0.99 mV of undershoot, the same figure as before the fix. The shaper bench at tt gave 75.84 mV/fC, 0.060 % INL and 0.083 % undershoot before the fix.

## Planted faults

The planted fault of the shaper pole stage (its Miller capacitor at 0.6 pF in place of 0.9 pF) is no longer caught by the stability_pole row. In the clean-clone CI run of the merged cells it left 57.7, 61.6 and 52.8 deg at tt, ss_cold and ff_hot, where the nominal stage reads 66.2, 69.4 and 61.6 deg. The same patch with the former vcmb buffer gave 47.5 deg at tt and 37.2 deg at ff_hot (`signoff sim signoff/lunex.toml loops --corner ff_hot,tt` on a scratch copy). The pole stage's + input sits on vcmb, and the peaking output impedance of the former buffer near 9 MHz took phase from the pole loop once its crossover moved up, so the fault was caught through the buffer's own fault. The case stays in the configuration and is listed in the pending list as a miss.

The nulling resistor drawn at a quarter of its length (about 10 kohm, the value of the former buffer with the new Miller capacitor) gives 36.6 deg at ff_hot and 47.2 deg at its best corner (`signoff sim signoff/lunex.toml loops --corner tt,ss_cold,ff_hot` on a scratch copy). It is a planted fault of the stability_vcmb row.

The kick deck is the vcmb_kick bench of the crossings configuration, run by `make crossings`. On the schematic at tt (`signoff sim sweeps/crossings.toml vcmb_kick --corner tt --schematic`) it gives a first swing of 16.9 mV, one undershoot of -4.8 mV, -0.23 mV at 100 ns and -0.002 mV at 300 ns.
