# Crossing and leakage runs

The block benches are run outside CI at the crossings that the supply, temperature and passive ranges allow, with the benches and corners of `make crossings` (`signoff sim sweeps/crossings.toml BENCH --corner ...`). The corners are ss_cold (ss, 1.08 V, 0 C, wcs passives), ss_cold_bcs (ss, 1.08 V, 0 C, bcs passives), ff_hot_low (ff, 1.08 V, 70 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 70 C, wcs passives).

## 1 Run

Every figure below is from the schematic. The run used the flat bias block and the weakened high clamp of the CSA core (XMu w = 1 um, l = 4 um, see the note on the CSA ceiling), and each bench was given `--schematic`, as `make crossings` now does. Neither the flat bias nor the weak clamp is in the tree (see the note on the flat bias, not adopted): the tree keeps the PTAT bias and the drawn clamp (w = 4 um, l = 1 um). With those cells the earlier crossing record stands for the CSA and the bias, with a pole-zero ratio of 12.3, 3.4 % settling and 6.0 % undershoot at ff_hot_low, Ir from 80 to 129 pA, and bias_ok 9.3 us after 90 % of the supply at ss_cold. The crossings were not rerun with the cells of the tree after the bias was reverted.

## 2 Results

The table gives the figures of each bench at each crossing. Bold marks a figure outside its limit or its target.

| Bench, figure | ss_cold | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|
| startup, start_us | 4.14 | 2.99 | 3.27 | 3.48 |
| startup, bias_ok after 90 % of the supply (us) | 9.40 | 6.00 | 4.13 | 8.05 |
| startup, Ir (pA) | 91.5 | **116.9** | **116.4** | 90.4 |
| csa_tb, gain at 1 fC (mV/fC) | 33.6 | 40.4 | 40.2 | 33.5 |
| csa_tb, pole-zero ratio | 19.46 | 19.50 | 19.45 | 19.45 |
| csa_tb, output rest (V) | 0.541 | 0.564 | 0.533 | 0.512 |
| csa_tb, 4 fC top (V) | 0.675 | 0.724 | 0.699 | 0.657 |
| csa_tb, ceiling (V) | 0.874 | 0.860 | 0.793 | 1.048 |
| csa_tb, ceiling less the 4 fC top (mV) | 200 | 136 | 94 | 391 |
| shaper_tb, gain (mV/fC) | 68.5 | 84.3 | 84.1 | 68.5 |
| shaper_tb, peaking (ns) | 618 | 426 | 425 | 618 |
| discriminator_tb, LSB (mV) | 2.12 | 2.26 | 2.21 | 2.03 |
| discriminator_tb, trim range (mV) | -33.4 to 32.2 | -35.7 to 34.4 | -35.1 to 33.5 | -32.4 to 30.7 |
| peak_detector_tb, 0.25 fC error (mV) | -0.73 | 1.55 | **-8.25** | **-3.28** |
| peak_detector_tb, 4 fC error (mV) | **-7.31** | -0.88 | -1.60 | -2.91 |
| peak_detector_tb, rest error (mV) | **-7.60** | **-8.03** | **7.35** | **3.65** |
| recovery, settle_pct | 0.35 | 0.71 | 0.02 | 0.39 |
| recovery, undershoot_pct | 0.25 | 0.22 | 0.17 | 0.06 |

The Ir row is judged against +/-15 % of its tt value (101.0 pA, startup bench at tt in the same run). The peak detector rows are judged against the 3 mV of the held-peak target. The csa_tb reset time constant is not listed. At ff_hot_wcs it read 75.6 us because the output had not returned to its rest 20 us after the 0.25 fC charge, so the fall measure found its crossing after the next charge. The committed bias gave the same slow return at ff_hot (3.3 mV above rest after 20 us).

## 3 Mended

At ff_hot_low the CSA output rested at 0.635 V, the pole-zero ratio fell to 12.3, and the recovery bench settled 3.4 % and undershot 6.0 %. The reference string now carries a current whose product with an rppd resistance is nearly flat along the project corners, so vout_ref and vcm no longer follow the PTAT core (see the note on the flat reference). The rest is now 0.533 V and the 4 fC top 0.699 V. The csa bench at that crossing put the ceiling, the output level where the high clamp takes 100 pA, at 0.726 V with the old bias, 70 mV under the 4 fC top. The flat bias alone left 42 mV of margin, so the clamp was weakened 16 times, which raised the ceiling to 0.793 V and the margin to 94 mV. The pole-zero ratio is 19.45, and the recovery bench settles 0.02 % and undershoots 0.17 %.

Ir ran from 80 to 129 pA over the crossings. It now runs from 90.4 to 117.9 pA over the project corners and the crossings.

## 4 Still listed

- Ir lies between -10.5 % and +16.8 % of its tt value (ff_hot 117.9 pA, ss_cold_bcs 116.9 pA, ff_hot_low 116.4 pA), against +/-15 %. The resistor corner alone accounts for a ratio of 1.22 (see the note on Ir across the crossings).
- vout_ref is within 0.529 to 0.572 V at the project corners and the crossings, but not over the whole range of process, temperature and supply (0.443 to 0.664 V in a private sweep). At a private corner of ss, 70 C, 1.08 V the csa bench left 9 mV between the 4 fC top and the ceiling.
- The peak detector misses its 3 mV at every crossing, mostly in its rest error.
- With the flat bias the CSA power-up bench at ff_hot settles only after 57 us (see the note on CSA power-up with the flat bias). It is not a crossing bench.

## 5 Leakage

`signoff sim sweeps/crossings.toml leakage --corner tt --at ileak=... --schematic` ran the front end with the detector leakage at 10 pA, 100 pA, 250 pA and 1 nA (schematic, tt, same cells as above).

| Leakage | Pedestal at vsh (mV) | Gain at 1 fC (mV/fC) | Gain at 4 fC (mV/fC) | Undershoot after 4 fC (%) | CSA output (V) |
|---|---|---|---|---|---|
| 10 pA | -3.1 | **22.2** | **40.5** | 0.01 | **0.083** |
| 100 pA | 2.0 | 72.8 | 73.6 | 0.17 | 0.538 |
| 250 pA | 10.9 | 73.0 | 73.7 | 0.23 | 0.569 |
| 1 nA | 55.3 | 73.5 | 73.9 | 0.79 | 0.614 |

At 10 pA the CSA output still falls to the low rail and the channel does not work, because gate leakage of the input pair into the input is of the order of the detector leakage. At 1 nA the pedestal of 55 mV lies outside the trim range. Between 100 and 250 pA the pedestal stays inside the trim range, as the plan expects.
