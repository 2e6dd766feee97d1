# Crossing and leakage runs

The block benches are run outside CI at the crossings that the supply, temperature and passive ranges allow, with the benches and corners of `make crossings` (`signoff sim sweeps/crossings.toml BENCH --corner ... --schematic`). The corners are ss_cold (ss, 1.08 V, 0 C, wcs passives), ss_cold_bcs (ss, 1.08 V, 0 C, bcs passives), ff_hot_low (ff, 1.08 V, 70 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 70 C, wcs passives).

## 1 Run

Every figure below is from the schematic. The startup, shaper_tb, discriminator_tb and peak_detector_tb benches were run one at a time with `signoff sim`, as `make crossings` runs them, on the cells of commit 9c712c7, with the PTAT bias block and the current-mode peak detector. The startup, shaper_tb and discriminator_tb benches were run before the peak detector was changed, since none of them holds it. The csa_tb, csa_startup, recovery and leakage benches were run again on the cells of commit b0a4645, in which the high clamp of the CSA sits in its start leaf and is cut when the start phase ends, and the core has a floor on the replica gate (see the note on the CSA high clamp at 1.08 V and 70 C).

## 2 Results

The table gives the figures of each bench at each crossing. Bold marks a figure outside its limit or its target.

| Bench, figure | ss_cold | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|
| startup, start_us | 3.52 | 2.69 | 3.75 | 4.08 |
| startup, bias_ok after 90 % of the supply (us) | 9.35 | 5.92 | 4.32 | 7.66 |
| startup, Ir (pA) | 102.4 | **129.4** | 99.0 | **80.2** |
| csa_tb, gain at 1 fC (mV/fC) | 33.5 | 40.3 | 40.4 | 33.6 |
| csa_tb, pole-zero ratio | 19.44 | 19.48 | 19.49 | 19.46 |
| csa_tb, output rest (V) | 0.485 | 0.514 | 0.638 | 0.607 |
| csa_tb, 4 fC top (V) | 0.619 | 0.674 | 0.801 | 0.752 |
| csa_tb, clamp current at the 4 fC top (pA) | 6e-8 | 2e-7 | 0.0045 | 5e-7 |
| csa_startup, output within 3 mV (us) | 18.7 | 17.3 | 44.1 | 24.5 |
| csa_startup, end of the clamp (us) | 13.1 | 9.2 | 8.6 | 13.3 |
| csa_startup, output at 25 us less its final value (mV) | 0.4 | 0.0 | -13.9 | 2.5 |
| shaper_tb, gain (mV/fC) | 68.5 | 84.1 | 84.2 | 68.6 |
| shaper_tb, peaking (ns) | 619 | 425 | 425 | 617 |
| discriminator_tb, LSB (mV) | 2.12 | 2.26 | 2.21 | 2.03 |
| discriminator_tb, trim range (mV) | -33.4 to 32.2 | -35.7 to 34.4 | -35.1 to 33.5 | -32.4 to 30.7 |
| peak_detector_tb, peak_error_mv | 2.57 | 1.90 | 1.83 | 2.24 |
| peak_detector_tb, peak_rest_mv | 0.68 | 0.73 | 0.04 | 0.04 |
| peak_detector_tb, peak_droop_mv | 0.21 | 0.19 | 0.13 | 0.15 |
| recovery, settle_pct | 0.35 | 0.88 | 0.30 | 0.31 |
| recovery, undershoot_pct | 0.35 | 0.29 | 0.14 | 0.04 |

The Ir row is judged against +/-15 % of about 101 pA, its value at tt. The peak detector rows are judged against 3, 1 and 0.3 mV, the limits of its project rows. At ff_hot_low the CSA output rests at 0.638 V, because vout_ref is PTAT, and its 4 fC top reaches 0.801 V. The high clamp is cut 8.6 us after the start of the ramp there, so it carries 0.0045 pA at that top and the pole-zero ratio stays at 19.49. The output at ff_hot_low approaches its rest from below with the reset time constant (11.8 us), so it takes 44 us to come within 3 mV and is 14 mV low 25 us after the ramp.

## 3 Mended

The peak detector met none of its targets at the crossings with the latch cell, mostly through its rest error (up to 8 mV). The current-mode cell meets all three of its rows at every crossing, with a worst error of 2.57 mV at ss_cold.

At ff_hot_low the 4 fC top lay 70 mV above the ceiling of the high clamp (0.727 V), the pole-zero ratio fell to 12.31 and the recovery bench settled 3.07 % with 6.31 % undershoot. The clamp is now cut at the end of the start phase, and a floor on the replica gate keeps the replica loop from running away at the end of its hold, which at 1.08 V had left the reset off for about 100 us after power-up. The figures of the table are with both changes.

## 4 Still listed

- Ir lies between 80.2 and 129.4 pA, outside +/-15 % at ss_cold_bcs and ff_hot_wcs.
- The CSA output takes 17.3 to 44.1 us after the supply ramp to settle within 3 mV at the crossings.
- At 10 pA of leakage the front end does not work (section 5).

## 5 Leakage

`signoff sim sweeps/crossings.toml leakage --corner tt --at ileak=... --schematic` ran the front end with the detector leakage at 10 pA, 100 pA, 250 pA and 1 nA (schematic, tt, on the cells of commit b0a4645).

| Leakage | Pedestal at vsh (mV) | Gain at 1 fC (mV/fC) | Gain at 4 fC (mV/fC) | Undershoot after 4 fC (%) | CSA output (V) |
|---|---|---|---|---|---|
| 10 pA | -3.0 | **20.3** | **36.1** | 0.17 | **0.078** |
| 100 pA | 2.2 | 72.5 | 73.3 | 0.16 | 0.550 |
| 250 pA | 10.9 | 72.7 | 73.3 | 0.21 | 0.581 |
| 1 nA | 55.3 | 73.1 | 73.6 | 0.72 | 0.627 |

At 10 pA the CSA output falls to the low rail and the channel does not work, because gate leakage of the input pair into the input is of the order of the detector leakage. At 1 nA the pedestal of 55 mV lies outside the trim range. Between 100 and 250 pA the pedestal stays inside the trim range, as the plan expects.
