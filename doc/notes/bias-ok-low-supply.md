# bias_ok high at low supply on a slow ramp

The slow-ramp bench at ss_cold (schematic, signoff sim) printed the first rise of bias_ok at 500 us of the 1 ms ramp, with the supply at 0.54 V. bias_ok then followed the supply until about 0.7 V, fell, and rose for good at 876 us (0.95 V). The bias block as it was before the supply detector moved to the string tap gave the same 500 us, so the pulse is older than that change. At 0.54 V the core and both detectors are not yet running, and the release delay and the two inverters after it do not hold bias_ok low.

On a slow ramp enable is low until the supply has settled, so the logic stays in reset through the pulse and the calibration is not affected (163.5 cycles from the end of the ramp at every corner). With enable tied high on a fast ramp the supply crosses that band in well under 1 us; no fast-ramp run at ss_cold looked for the pulse. A pull-down of the delay node that works below the inverter thresholds may mend it; it has not been tried, and the case is listed in signoff/pending.

## Low-supply hold in the flat bias, not adopted

The flat bias block (see the note on the flat bias, not adopted) carried the hold below. It is not in the tree, so the pulse above stands.
### Hold

A low-supply hold now clamps the delay node (XMdz, as strong as the reset device XMdd) while lowb is high. lowb is pulled up by a weak PMOS and pulled down by an NMOS whose gate sits one PMOS threshold below vdd (diode XMla on a stack of four long NMOS loads, 0.2 uA at 1.2 V). The hold therefore needs about one PMOS and one NMOS threshold of supply and does not depend on the core. A single long load drew 1 uA at tt and was replaced by the stack.

### Results

Bias-only 1 ms ramps (private deck, schematic) gave one rise of bias_ok at every corner tried, with lowb released at 0.74 V (ss_cold, ss_cold_bcs) and 0.50 V (tt). At ff_hot and ff_hot_low lowb never rose above 0.3 V, and no early rise was seen there either.

| Corner | Supply at the rise of bias_ok (V) |
|---|---|
| tt | 0.95 |
| ss_cold | 0.94 |
| ff_hot | 1.00 |
| ss_cold_bcs | 0.99 |
| ff_hot_low | 1.00 |

The slow-ramp bench (signoff sim, schematic, hold with the single long load) then printed bias_ok_us = 868.85 at ss_cold, 792.97 at tt and 760.63 at ff_hot. These are first rises, and each lies above 0.94 V of supply. The calibration figures held (163.52 cycles, threshold error 0.57, 1.08 and 0.31 mV). On the 1 us ramp the hold is released long before the delay ends, and the startup bench timing is unchanged.
