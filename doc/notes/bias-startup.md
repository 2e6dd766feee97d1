# Bias start-up

The startup bench (schematic) ramps the supply in 1 us and in 1 ms. For each output group it prints the last time the output leaves its band, counted from the end of the ramp. The band is 1 % for the unit currents and the two sinks, and 1 mV for vcm, vcmb and vout_ref. start_us is the larger of the fast and slow figures and is 999 if bias_ok rises before the outputs settle or more than 10 us after the supply reaches 90 %.

## Present results

Runs of the startup bench at each corner with the present block:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fast_units_us | 0.85 | 1.17 | 0.77 |
| fast_sinks_us (ir, i20) | 2.41 | 3.37 | 2.77 |
| fast_vcm_us (vcm, vcmb) | 3.08 | 4.01 | 2.94 |
| fast_vout_ref_us | 1.28 | 1.52 | 1.64 |
| fast_bias_ok_us (from 90 % of the supply) | 7.10 | 7.18 | 7.58 |
| bias_ok_margin_us (after the last output settles) | 3.92 | 3.08 | 4.53 |
| slow_settle_us (negative: before the ramp ends) | -23.5 | -19.8 | -9.5 |
| start_us | 3.08 | 4.01 | 2.94 |
| ir_pa | 100.6 | 102.4 | 100.0 |
| i20_ratio | 20.00 | 20.00 | 20.00 |
| idd_ua (whole block, after the release) | 19.4 | 15.6 | 25.3 |

The following holds at all three corners. Every output settles within 5 us of the end of the 1 us ramp, and vcm is the last of them. Ir and the 20 Ir sink settle within 3.4 us, with at most one overshoot and no ringing. bias_ok rises 3 us or more after the last output and 7.1 to 7.6 us after the supply reaches 90 %. A separate run with a 0.5 nA step drawn from nref at 20 us (5 % of the reference, outside the bench) showed one overshoot of 9 % (tt) and 14 % (ss_cold) of the step and a plain exponential at ff_hot, settled within 1 us at tt and ss_cold and 2 us at ff_hot. On the 1 ms ramp every output settles before the ramp ends, and the run ends normally at every corner. The bench runs in about 4 s of CPU time per corner. Five fixed-seed mismatch runs at tt (seeds 1 to 5) gave start_us from 2.8 to 3.1 us, bias_ok 6.9 to 7.6 us after 90 %, Ir from 95 to 115 pA and the 20 Ir sink from 1.96 to 2.07 nA.

## Open points

- The block draws 25.3 uA at ff_hot, just above the 15 to 25 uA aim. The 4 uA precharge follower now stays on after the release.
- vcm settles at 4.0 us at ss_cold, leaving about 1 us against the 5 us limit. A faster precharge needs more follower current.
- The 'timestep too small' stop of the 1 ms ramp at ss_cold was not seen with this block or with the one before it, with the bench's 1 us step limit. The cause of the earlier stop was not found.
- The mismatch of the single Ir unit (1.5 um2 of gate) is about twice that of the old 40 um unit.
- Not run with the new block: the loops bench, the noise bench (vcm share), the csa bench with the faster Ir, and the channel bench.

The design changes behind these results are described in the bias notes on sink settling, core settling, the release glitch and Ir across the corners.
