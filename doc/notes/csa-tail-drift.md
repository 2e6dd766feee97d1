# CSA output pulled down after the loop closes

In the power-up run of the present cell at tt the output fell from 0.45 V at 2 us to 0.18 V at 10 us, with the reset devices off. Ammeters on the input branches showed 1.1 nA leaving the gate of XM1 into the input at 5 us, 0.25 nA at 8 us and 14 pA at rest. The wells of the pair sit at the tail, and the tail rose by 20 mV from 4 to 15 us as the filtered vbp settled. The filter has an effective time constant of about 1.8 us (the tail gate adds about 1.5 pF to the 2 pF capacitor), so the tail current was 30 % low at 5 us. The gate charge moved by the tail, about 5 fC in all, was integrated on Cf.

With 150 kohm filter resistors the output stays flat after 5 us, but the recovery run at tt gives 2.0 % undershoot and 0.43 % at 3 us, because the vbn and vbp kicks pass. The filters therefore keep 500 kohm in operation and need a short across them during start-up only.
