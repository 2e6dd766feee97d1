# bias_ok at the crossings: supply threshold and release delay

The startup bench run at the crossing corners (sweeps/crossings.toml, schematic) found no rise of bias_ok at ss, 0 C, 1.08 V with bcs passives, nor at ff, 70 C, 1.08 V. A 1 ms ramp with the bias alone put the supply threshold at 1.06 V at tt, 1.03 V at ss_cold and 1.14 V at ff_hot. The detector PMOS had its gate on vout_ref, which is PTAT and also moves with the rppd corner (0.49 V at ss_cold, 0.67 V at ff_hot), so the threshold followed it past the low end of the supply range. The logic would then never leave reset.

The gate now sits on a tap halfway down the string between vout_ref and vcmraw. The same ramp gave 0.94 to 1.01 V over tt, ss_cold, ff_hot and the three crossings. A gate on vcmraw gave 0.83 to 0.89 V, but the vcm filter bypass then opened early on the slow ramp, and vcm still crept after the end of the ramp, so the slow-ramp settling at ff_hot came to 5.05 us against 5 us.

At ff, 70 C with wcs passives, bias_ok came 12.3 us after the supply reached 90 %, against 10 us. The delay current came from the sink reference divider, whose current falls with wcs resistors and rises with bcs, so the delay spread 2.7 times over the corners. The current is now a copy of the core current. The startup bench then gave bias_ok 4.3 to 9.3 us after 90 % of the supply over the six corners, always after the outputs had settled (least margin 0.47 us at ff, 70 C, 1.08 V).
