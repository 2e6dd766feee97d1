# bias_ok high at low supply on a slow ramp

The slow-ramp bench at ss_cold (schematic, signoff sim) printed the first rise of bias_ok at 500 us of the 1 ms ramp, with the supply at 0.54 V. bias_ok then followed the supply until about 0.7 V, fell, and rose for good at 876 us (0.95 V). The bias block as it was before the supply detector moved to the string tap gave the same 500 us, so the pulse is older than that change. At 0.54 V the core and both detectors are not yet running, and the release delay and the two inverters after it do not hold bias_ok low.

On a slow ramp enable is low until the supply has settled, so the logic stays in reset through the pulse and the calibration is not affected (163.5 cycles from the end of the ramp at every corner). With enable tied high on a fast ramp the supply crosses that band in well under 1 us; no fast-ramp run at ss_cold looked for the pulse. A pull-down of the delay node that works below the inverter thresholds may mend it; it has not been tried, and the case is listed in signoff/pending.
