# CSA high clamp at 1.08 V and 70 C

## 1 Design

The high clamp XMu (PMOS, w = 4 um, l = 1 um, gate on vbp, drain on the input) now sits in the start leaf csa_start and reaches the output through the enable switch XMue, whose gate is lateb. During the start phase lateb is low, so the clamp feeds the input once the output nears vdd, as before. When the start phase ends, lateb rises, XMue cuts the clamp source from the output and XMuz pulls that source to vss, so the clamp carries no current at any later pulse. The drawn core no longer holds the clamp.

The drawn core gains XMq, a diode-connected PMOS (w = 1 um, l = 0.5 um) from vout_ref to vgr in the n-well of Mr. It keeps vgr within about a threshold of vout_ref, so the replica loop cannot run away when its hold on ir ends while vcm is still rising. In regulation XMq has the gate-source voltage of XMr and carries about 18 times its current, about 2 nA.

The csa bench prints the clamp current at the 4 fC top (clamp4_pa), its charge as a share of 4 fC (clamp4_pct) and its peak under the 20 fC overload (clamp20_pa). The power-up bench prints the time at which lateb crosses half the supply (t_cut_us), and the output and clamp current 25 us after the start of the ramp (out_25, clamp_25_pa).

## 2 Fault

At 1.08 V and 70 C the recovery bench missed its rows with typical transistors. The runs below are from `signoff sim signoff/lunex.toml recovery --corner tt --at vdd=1.08 --at temp=70` and from the csa bench of the crossings configuration, before any change.

| Run | Netlist | Figures |
|---|---|---|
| recovery, tt, 1.08 V, 70 C | schematic | settle 3.55 %, undershoot 4.99 % |
| csa bench, tt, 1.08 V, 70 C | schematic | rest 0.638 V, 4 fC top 0.781 V, ceiling 0.734 V |
| power-up bench, tt, 1.08 V, 70 C | schematic | out 0.727 V, ir 0.640 V at 58 to 60 us (csa bench rest 0.638 V, ir 0.455 V) |

## 3 Cause

With its source at vdd the clamp is a copy of a vbp unit and carries about 2 uA. With the well at vdd and the source on the output, its current falls by e for each 30 mV that the output sits below vdd at 70 C, so at 1.08 V the 0.3 V between a 4 fC top and vdd leaves it near 100 pA, the size of the reset current. No Mz copies that charge, so the shaper output falls below its baseline after the pulse.

The output also stays high after power-up at 1.08 V. The hold on ir ends at about 4.2 us (tt, 1.08 V, 70 C) while vcm is still 70 mV below its final value. The replica amplifier then drove vgr to vss, the channel of XMr pulled ir and vout_ref down with it, which drove vgr lower still, and when vgr swung back the channel charge of XMr left ir at 0.74 V, above vout_ref. From there ir falls only at the 100 pA of the sink, so the reset stayed off for about 100 us and the old clamp held the output at its ceiling. At ff, 1.08 V, 70 C ir reached 0.93 V.

## 4 Attempts

Each attempt was run on the schematic with `signoff sim sweeps/crossings.toml csa_startup --schematic` (power-up), or with single ngspice runs of the same power-up deck where stated as scratch. The power-up row allows 13.5, 26 and 18.5 us at tt, ss_cold and ff_hot, plus a tenth.

| Attempt | Recovery, tt, 1.08 V, 70 C | Power-up, out within 3 mV (tt, ss_cold, ff_hot) | Kept |
|---|---|---|---|
| 1. narrow clamp in the core, w = 0.15 um, l = 20 um, gate on vbp | 0.13 %, 0.04 % | 13.9, 18.3, 28.6 us | no |
| 2a. clamp in csa_start, source cut by XMue, cut source left floating | 0.12 %, 0.04 % | ff_hot 19.6 us, rest 3 mV lower | no |
| 2b. clamp in csa_start, gate moved from vbp to vdd at the end of the start | not run | tt 32.8 us, ff_hot 16.4 us | no |
| 3. source cut by XMue and pulled to vss by XMuz (w = 0.15 um, l = 1 um) | not run | 13.9, 18.9, 17.9 us | with l = 4 um |

The narrow clamp removed about 9 pA of drain junction leakage from the input at ff_hot, so the output rested 6 mV higher and dipped 3.7 mV below that rest before it settled. With the source floating, the well leakage of the cut source reached the input through XMu. Moving the gate swung it 0.44 V, which put about 0.5 fC on the input through the overlap of XMu and left the output 19 mV low at 12 us at tt. With XMuz 1 um long, the power-up run at ss, 1.08 V, 70 C stopped at 11.5 us (timestep too small) as lateb rose, and at 4 um it ran through (scratch run, 37.2 us against 36.8 us with the old clamp).

Three changes were tried on the replica overcharge, with the clamp of attempt 3 in place (scratch runs of the power-up deck, out within 3 mV).

| Change | tt, 1.08 V, 70 C | ff, 1.08 V, 70 C | tt | ss_cold | ff_hot | Kept |
|---|---|---|---|---|---|---|
| none | 58.0 us, ir 0.640 V | 57.4 us, ir 0.759 V | 13.9 us | 18.9 us | 17.9 us | |
| hold timer 0.3 pF in place of 0.15 pF | 43.6 us, ir 0.449 V | 49.8 us | 16.0 us | 31.5 us | 53.2 us | no |
| floor XMq, w = 4 um, l = 0.5 um | 40.2 us, ir 0.443 V | 45.2 us | 13.0 us | 18.6 us | 32.3 us | no |
| floor XMq, w = 2 um, l = 0.5 um | 39.9 us | not run | not run | not run | 27.1 us | no |
| floor XMq, w = 1 um, l = 0.5 um | 39.1 us, ir 0.448 V | 44.1 us, ir 0.486 V | 13.6 us | 18.7 us | 17.0 us | yes |

A longer hold leaves the replica loop too little time to settle before the placement ends. A stronger floor carries more current in regulation and slowed the last millivolts of the replica loop at ff_hot. With the kept floor the output at 1.08 V and 70 C approaches its rest from below with the reset time constant, so it is 10 to 14 mV low 25 us after the ramp, and a pulse at that time has more room below vdd, not less.

## 5 Results
The runs below are on the cells of commit b0a4645. Recovery, noise, loops and linearity use the extracted core (capacitance only), the csa and power-up benches the schematic.

The recovery bench at the three corners of the sign-off, from `signoff run signoff/csa.toml` (which passed DRC, LVS, extraction and its layout fault), is given in the table below with the figures of the previous sign-off beside it.

| Corner | settle_pct | undershoot_pct | Before |
|---|---|---|---|
| tt | 0.26 | 0.19 | 0.37, 0.17 |
| ss_cold | 0.07 | 0.30 | 0.17, 0.30 |
| ff_hot | 0.26 | 0.11 | 0.32, 0.09 |

The recovery bench at 1.08 V and 70 C and at the crossings, from `signoff sim signoff/lunex.toml recovery --corner tt,ss_cold,ff_hot --at vdd=1.08 --at temp=70` and `signoff sim sweeps/crossings.toml recovery --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs` (ff at 1.32 V and 0 C with `--corner ff_hot --at temp=0`), is given below.

| Process, supply, temperature, passives | settle_pct | undershoot_pct |
|---|---|---|
| tt, 1.08 V, 70 C | 0.04 | 0.08 |
| ss, 1.08 V, 70 C, wcs | 0.03 | 0.08 |
| ff, 1.08 V, 70 C, bcs (ff_hot_low) | 0.23 | 0.15 |
| ss, 1.08 V, 0 C, bcs (ss_cold_bcs) | 0.29 | 0.25 |
| ss, 1.08 V, 70 C, bcs | 0.14 | 0.30 |
| ff, 1.32 V, 70 C, wcs (ff_hot_wcs) | 0.22 | 0.13 |
| ff, 1.08 V, 70 C, wcs | 0.04 | 0.09 |
| ff, 1.32 V, 0 C, bcs | 0.46 | 0.29 |
| ff, 1.08 V, 0 C, bcs | 0.44 | 0.23 |

The 4 fC top against the clamp, and the power-up, are given below from `signoff sim sweeps/crossings.toml csa_tb` and `csa_startup` with `--schematic`. The clamp is cut well before calibration ends (about 25 us), and the output 25 us after the ramp is at or below its rest at 1.08 V and 70 C.

| Corner | 4 fC top (V) | Clamp at the top (pA) | Pole-zero ratio | Clamp cut (us) | Output within 3 mV (us) | Output at 25 us less final (mV) |
|---|---|---|---|---|---|---|
| tt | 0.696 | 1e-7 | 19.50 | 11.1 | 13.6 | -1.0 |
| ss_cold | 0.619 | 6e-8 | 19.44 | 13.1 | 18.7 | 0.4 |
| ff_hot | 0.814 | 2e-6 | 19.42 | 9.4 | 17.0 | -2.4 |
| tt, 1.08 V, 70 C | 0.783 | 0.0023 | 19.48 | 10.0 | 39.1 | -9.7 |
| ss, 1.08 V, 70 C | 0.764 | 0.0013 | 19.48 | 11.6 | 36.9 | -4.5 |
| ff, 1.08 V, 70 C (ff_hot_low) | 0.801 | 0.0045 | 19.49 | 8.6 | 44.1 | -13.9 |
| ss_cold_bcs | 0.674 | 2e-7 | 19.48 | 9.2 | 17.3 | 0.0 |
| ff_hot_wcs | 0.752 | 5e-7 | 19.46 | 13.3 | 24.5 | 2.5 |
| ff, 1.32 V, 0 C | not run | | | 10.2 | 39.6 | 24.4 |

The power-up row allows 14.85, 28.6 and 20.35 us at tt, ss_cold and ff_hot, and the cell gives 13.6, 18.7 and 17.0 us. The csa bench at tt prints 36.57 mV/fC at 1 fC, 36.77 mV/fC at 4 fC, 39.7 uA and a reset time constant of 6.6 us, as before.

The other rows that hold the CSA were run on the extracted core at the three corners of the sign-off. The noise bench gave an ENC of 95.6, 95.9 and 95.7 e- at tt, ss_cold and ff_hot (96.2 to 96.6 e- before) and a noise operating-point drift of 0.87 mV at tt. The loops bench gave a CSA phase margin of 89.1, 90.1 and 87.9 deg, unchanged. The mismatch bench at tt (20 fixed-seed samples) gave a worst undershoot of 0.33 %, a worst recovery of 0.49 % and a worst INL of 0.15 %. The channel bench at ss_cold (`signoff sim signoff/lunex.toml channel --corner ss_cold`) passed every check, with calibration in 236.5 cycles and a baseline drift of 0.19 mV, where it had failed one check before (0.99 mV against 0.66 mV).

The linearity bench at tt, 1.08 V, 70 C (`signoff sim signoff/lunex.toml linearity --corner tt --at vdd=1.08 --at temp=70`) was run on the cells before and after the change.

| Cells | 0.25 fC | 1 fC | 4 fC | Gain | INL |
|---|---|---|---|---|---|
| before (commit cce9f64) | 5.5 mV | 56.2 mV | 261.6 mV | 66.3 mV/fC | 4.72 % |
| after | 18.2 mV | 73.1 mV | 297.1 mV | 74.5 mV/fC | 0.24 % |

The whole-channel bench with charges soon after calibration was not run, because it is not in this tree.

Under the 20 fC charge of the csa bench the output now rails at about 1.26 V instead of meeting the clamp, and after the reset it dips to 0.37 V against 0.50 V with the old clamp, 0.23 V below its rest (scratch runs of the csa deck at ff_hot_wcs, clamp cut without the floor). That charge is five times the top of the range, and no row covers it.
