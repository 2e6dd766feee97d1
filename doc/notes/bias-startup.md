# Bias start-up

The startup bench (schematic) ramps the supply in 1 us and in 1 ms. For each output group it prints the last time the output leaves its band, counted from the end of the ramp. The band is 1 % for the unit currents and the two sinks, and 1 mV for vcm, vcmb and vout_ref. start_us is the larger of the fast and slow figures and is 999 if bias_ok rises before the outputs settle or more than 10 us after the supply reaches 90 %.

## Present results

Runs of the startup bench at each corner with the flat reference (signoff sim, sweeps/crossings.toml, schematic):

| Figure | tt | ss_cold | ff_hot | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|---|---|
| fast_units_us | 1.28 | 1.57 | 1.16 | 1.26 | 1.57 | 0.50 |
| fast_sinks_us (ir, i20) | 2.60 | 3.61 | 2.06 | 2.84 | 2.47 | 2.40 |
| fast_vcm_us (vcm, vcmb) | 2.76 | 4.14 | 2.95 | 2.99 | 3.27 | 3.48 |
| fast_vout_ref_us | 1.78 | 1.96 | 2.06 | 1.65 | 2.44 | 0.77 |
| fast_bias_ok_us (from 90 % of the supply) | 6.92 | 9.40 | 4.91 | 6.00 | 4.13 | 8.05 |
| bias_ok_margin_us (after the last output settles) | 4.06 | 5.16 | 1.86 | 2.91 | 0.76 | 4.47 |
| slow_settle_us (negative: before the ramp ends) | -23.5 | -19.8 | -7.2 | -18.8 | -19.5 | -12.2 |
| start_us | 2.76 | 4.14 | 2.95 | 2.99 | 3.27 | 3.48 |
| ir_pa | 101.0 | 91.5 | 117.9 | 116.9 | 116.4 | 90.4 |
| i20_ratio | 20.00 | 20.00 | 20.00 | 20.00 | 20.00 | 20.00 |
| idd_ua (whole block, after the release) | 27.6 | 22.5 | 35.6 | 29.0 | 34.2 | 27.5 |

Every output settles within 5 us of the end of the 1 us ramp, and vcm is the last of them. bias_ok rises 0.76 us or more after the last output and at most 9.4 us after the supply reaches 90 %. On the 1 ms ramp every output settles before the ramp ends. The block draws about 8 uA more than before (the Vgs / R branch at 1.4 uA, two core units, the PTAT tap and the larger string feed), and the 1 ms ramp at ss_cold_bcs stopped on a too small timestep at the cascode node of the core share until that node got 54 fF.

## Open points

- The block draws 35.6 uA at ff_hot, well above the 15 to 25 uA aim.
- vcm settles at 4.1 us at ss_cold, leaving about 0.9 us against the 5 us limit. A faster precharge needs more follower current.
- The 'timestep too small' stop of the 1 ms ramp was met again at ss_cold_bcs, on the core's ncore node, and went away with a capacitor on the cascode node of the core share. The stop is numerical and may come back with other changes.
- The mismatch of the single Ir unit (1.5 um2 of gate) is about twice that of the old 40 um unit.
- Not run with the flat reference: the loops bench, the noise bench (vcm share), the mismatch bench and the channel bench.

The design changes behind these results are described in the bias notes on sink settling, core settling, the release glitch, Ir across the corners, the flat reference, Ir across the crossings and bias_ok at low supply.
