# bias_ok high at low supply on a slow ramp

The slow-ramp bench at ss_cold (schematic, signoff sim) printed the first rise of bias_ok at 500 us of the 1 ms ramp, with the supply at 0.54 V. bias_ok then followed the supply until about 0.7 V, fell, and rose for good at 876 us (0.95 V). A bias-only run of the same ramp showed why. At 0.53 V the core already conducts (pcore 0.13 V, ncore 0.26 V) and the current detector output is high, but the string current is still small, so vtap sits near 0.1 V. The supply detector compares vdd with vtap plus one PMOS source-gate voltage, so with vtap that low it reports a good supply. The delay capacitor then charged within about 40 us to the inverter threshold, which is only 0.27 V at that supply.

## Fix

A low-supply hold now clamps the delay node (XMdz, as strong as the reset device XMdd) while lowb is high. lowb is pulled up by a weak PMOS and pulled down by an NMOS whose gate sits one PMOS threshold below vdd (diode XMla on a stack of four long NMOS loads, 0.2 uA at 1.2 V). The hold therefore needs about one PMOS and one NMOS threshold of supply and does not depend on the core. A single long load drew 1 uA at tt and was replaced by the stack.

## Results

Bias-only 1 ms ramps (private deck, schematic) gave one rise of bias_ok at every corner tried, with lowb released at 0.74 V (ss_cold, ss_cold_bcs) and 0.50 V (tt). At ff_hot and ff_hot_low lowb never rose above 0.3 V, and no early rise was seen there either.

| Corner | Supply at the rise of bias_ok (V) |
|---|---|
| tt | 0.95 |
| ss_cold | 0.94 |
| ff_hot | 1.00 |
| ss_cold_bcs | 0.99 |
| ff_hot_low | 1.00 |

The slow-ramp bench (signoff sim, schematic, hold with the single long load) then printed bias_ok_us = 868.85 at ss_cold, 792.97 at tt and 760.63 at ff_hot. These are first rises, and each lies above 0.94 V of supply. The calibration figures held (163.52 cycles, threshold error 0.57, 1.08 and 0.31 mV). On the 1 us ramp the hold is released long before the delay ends, and the startup bench timing is unchanged.
