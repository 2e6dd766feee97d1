# Crossing and leakage runs

The block benches were run once outside CI at the crossings that the supply, temperature and passive ranges allow, with `make crossings` (`signoff sim sweeps/crossings.toml BENCH --corner ...`). The corners are ss_cold (ss, 1.08 V, 0 C, wcs passives), ss_cold_bcs (ss, 1.08 V, 0 C, bcs passives), ff_hot_low (ff, 1.08 V, 70 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 70 C, wcs passives). Every figure below is from the schematic. The crossing runs were made with the committed bias, CSA, shaper and discriminator and with a peak detector whose found gate is armed by the pulse, which is not the cell in the tree (see the note on the armed version in the whole channel), so the peak detector rows and the loads of the recovery rows belong to that version. The leakage run was made with the cells in the tree.

## Results

| Bench, figure | ss_cold | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|
| startup, start_us | 3.5 | 2.7 | 3.7 | 4.1 |
| startup, bias_ok after 90 % of the supply (us) | 9.3 | 5.9 | 4.3 | 7.7 |
| startup, Ir (pA) | 102 | 129 | 99 | 80 |
| csa_tb, gain at 1 fC (mV/fC) | 33.5 | 40.3 | 40.3 | 33.6 |
| csa_tb, pole-zero ratio | 19.40 | 19.49 | **12.32** | 19.46 |
| csa_tb, output rest (V) | 0.487 | 0.513 | 0.635 | 0.607 |
| shaper_tb, gain (mV/fC) | 68.5 | 84.1 | 84.2 | 68.6 |
| shaper_tb, peaking (ns) | 619 | 425 | 425 | 617 |
| discriminator_tb, LSB (mV) | 2.12 | 2.26 | 2.21 | 2.03 |
| discriminator_tb, trim range (mV) | -33.4 to 32.2 | -35.7 to 34.4 | -35.1 to 33.5 | -32.4 to 30.7 |
| peak_detector_tb, 0.25 fC error (mV) | -2.80 | **-3.43** | -1.74 | -0.59 |
| peak_detector_tb, 4 fC error (mV) | 1.88 | 0.77 | 2.68 | **3.33** |
| peak_detector_tb, rest error (mV) | -0.55 | -0.69 | 0.31 | 0.55 |
| recovery, settle_pct | 0.43 | 0.58 | **3.43** | 0.37 |
| recovery, undershoot_pct | 0.40 | 0.68 | **6.01** | 0.33 |

The csa_tb run at ff_hot_wcs printed no reset time constant (its fall measure found no crossing), so its figures from that measure are missing.

## Misses

At ff_hot_low the pole-zero ratio of the CSA falls from 19.5 to 12.3 and the recovery bench settles 3.4 % and undershoots 6.0 %. The CSA output rests at 0.635 V there, because vout_ref is PTAT and follows the rppd corner (0.66 V at ff, 70 C). At 1.08 V that leaves the output and the Mz copies without the headroom that the DC level table of the plan assumes. A reference with a flat vout_ref is the fix, and it is not built.

Ir spreads from 80 to 129 pA over the crossings, outside the plus or minus 15 % of the plan. The peak detector errors at ss_cold_bcs (0.25 fC) and ff_hot_wcs (4 fC) are just over 3 mV.

The bias_ok supply detector never released at 1.08 V at ss_cold_bcs and ff_hot_low in the first run, and bias_ok came 12.3 us after the supply at ff_hot_wcs. Both were mended in the bias block before the runs above (see the note on bias_ok at the crossings).

## Leakage

`signoff sim sweeps/crossings.toml leakage --corner tt --at ileak=...` ran the front end with the detector leakage at 10 pA, 100 pA, 250 pA and 1 nA (schematic, tt).

| Leakage | Pedestal at vsh (mV) | Gain at 1 fC (mV/fC) | Gain at 4 fC (mV/fC) | Undershoot after 4 fC (%) | CSA output (V) |
|---|---|---|---|---|---|
| 10 pA | -3.0 | **20.1** | **35.5** | 0.64 | **0.078** |
| 100 pA | 2.2 | 72.5 | 73.3 | 0.08 | 0.550 |
| 250 pA | 11.0 | 72.7 | 73.3 | 0.16 | 0.582 |
| 1 nA | 55.4 | 73.2 | 73.6 | **1.08** | 0.627 |

At 10 pA the CSA output falls to the low rail and the channel does not work. Gate leakage of the input pair and the high clamp into the input is of the order of the detector leakage there, so the feedback device turns off. At 1 nA the pedestal of 55 mV lies outside the trim range and the undershoot is just over 1 %. Between 100 and 250 pA the pedestal stays inside the trim range, as the plan expects.
