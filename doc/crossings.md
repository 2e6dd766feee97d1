# Crossing and leakage runs

The block benches are run outside CI at the crossings that the supply, temperature and passive ranges allow, with the benches and corners of `make crossings` (`signoff sim sweeps/crossings.toml BENCH --corner ... --schematic`). The corners are ss_cold (ss, 1.08 V, 0 C, wcs passives), ss_cold_bcs (ss, 1.08 V, 0 C, bcs passives), ff_hot_low (ff, 1.08 V, 70 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 70 C, wcs passives).

## 1 Run

Every figure below is from the schematic, with the cells of the tree: the PTAT bias block, the CSA core with its drawn high clamp (XMu w = 4 um, l = 1 um) and the current-mode peak detector. The benches were run one at a time with `signoff sim`, as `make crossings` runs them, on the cells of commit 9c712c7. The startup, csa_tb, csa_startup, shaper_tb and discriminator_tb benches were run before the peak detector was changed, since none of them holds it. The peak_detector_tb, recovery and leakage benches were run with the current-mode cell.

## 2 Results

The table gives the figures of each bench at each crossing. Bold marks a figure outside its limit or its target.

| Bench, figure | ss_cold | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|
| startup, start_us | 3.52 | 2.69 | 3.75 | 4.08 |
| startup, bias_ok after 90 % of the supply (us) | 9.35 | 5.92 | 4.32 | 7.66 |
| startup, Ir (pA) | 102.4 | **129.4** | 99.0 | **80.2** |
| csa_tb, gain at 1 fC (mV/fC) | 33.5 | 40.3 | 40.3 | 33.6 |
| csa_tb, pole-zero ratio | 19.44 | 19.43 | **12.31** | 19.46 |
| csa_tb, output rest (V) | 0.486 | 0.514 | 0.635 | 0.607 |
| csa_tb, 4 fC top (V) | 0.620 | 0.674 | 0.797 | 0.753 |
| csa_tb, ceiling (V) | 0.815 | 0.805 | 0.727 | 0.977 |
| csa_tb, ceiling less the 4 fC top (mV) | 195 | 131 | **-70** | 225 |
| csa_startup, output within 3 mV (us) | 25.4 | 18.6 | 30.4 | 29.3 |
| shaper_tb, gain (mV/fC) | 68.5 | 84.1 | 84.2 | 68.6 |
| shaper_tb, peaking (ns) | 619 | 425 | 425 | 617 |
| discriminator_tb, LSB (mV) | 2.12 | 2.26 | 2.21 | 2.03 |
| discriminator_tb, trim range (mV) | -33.4 to 32.2 | -35.7 to 34.4 | -35.1 to 33.5 | -32.4 to 30.7 |
| peak_detector_tb, peak_error_mv | 2.57 | 1.90 | 1.83 | 2.24 |
| peak_detector_tb, peak_rest_mv | 0.68 | 0.73 | 0.04 | 0.04 |
| peak_detector_tb, peak_droop_mv | 0.21 | 0.19 | 0.13 | 0.15 |
| recovery, settle_pct | 0.34 | 0.88 | **3.07** | 0.31 |
| recovery, undershoot_pct | 0.35 | 0.29 | **6.31** | 0.04 |

The Ir row is judged against +/-15 % of about 101 pA, its value at tt. The peak detector rows are judged against 3, 1 and 0.3 mV, the limits of its project rows. At ff_hot_low the CSA output rests at 0.635 V, because vout_ref is PTAT, and its 4 fC top lies above the ceiling that the high clamp sets, so part of the charge is lost in the clamp and the pole-zero ratio falls to 12.3.

## 3 Mended

The peak detector met none of its targets at the crossings with the latch cell, mostly through its rest error (up to 8 mV). The current-mode cell meets all three of its rows at every crossing, with a worst error of 2.57 mV at ss_cold. An earlier record made with a flat bias and a weakened clamp, neither of which is in the tree, mended the ff_hot_low case (pole-zero ratio 19.45, recovery 0.02 %), but that bias slowed the CSA power-up at ff_hot to 57.6 us and was not adopted (see the note on the flat bias, not adopted).

## 4 Still listed

- At ff_hot_low the pole-zero ratio, the CSA ceiling and the recovery bench miss, as in the table.
- Ir lies between 80.2 and 129.4 pA, outside +/-15 % at ss_cold_bcs and ff_hot_wcs.
- The CSA output takes 18.6 to 30.4 us after the supply ramp to settle within 3 mV at the crossings.
- At 10 pA of leakage the front end does not work (section 5).

## 5 Leakage

`signoff sim sweeps/crossings.toml leakage --corner tt --at ileak=... --schematic` ran the front end with the detector leakage at 10 pA, 100 pA, 250 pA and 1 nA (schematic, tt, same cells as above).

| Leakage | Pedestal at vsh (mV) | Gain at 1 fC (mV/fC) | Gain at 4 fC (mV/fC) | Undershoot after 4 fC (%) | CSA output (V) |
|---|---|---|---|---|---|
| 10 pA | -3.0 | **20.3** | **36.1** | 0.17 | **0.078** |
| 100 pA | 2.1 | 72.4 | 73.3 | 0.16 | 0.550 |
| 250 pA | 11.0 | 72.7 | 73.3 | 0.21 | 0.582 |
| 1 nA | 55.4 | 73.1 | 73.6 | 0.72 | 0.627 |

At 10 pA the CSA output falls to the low rail and the channel does not work, because gate leakage of the input pair into the input is of the order of the detector leakage. At 1 nA the pedestal of 55 mV lies outside the trim range. Between 100 and 250 pA the pedestal stays inside the trim range, as the plan expects.
