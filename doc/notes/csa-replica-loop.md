# CSA replica loop: runaway after a pulse and slow power-up

The first cut put the wells of Mf, Mr and the twenty Mz at their sources. In the csa bench at tt (schematic), a 4 fC charge lifted out by 175 mV and the gate-to-well capacitance of the twenty-one devices at out lifted vgf by about 50 mV. Mr then turned off, the ir node fell, and the amplifier pulled vgf 60 mV below its rest value. Mf discharged the output to 0.15 V within 2 us, Mr charged ir to 0.82 V, and vgf stayed at the top of its range for the next 20 us while ir slewed back at 100 pA. The pole-zero ratio printed 66 instead of 20.

Two causes were found. The gate-to-well coupling put most of the output step onto vgf, and the gate capacitance of Mr from vgf to ir, against only about 8 fF on ir, closed a positive loop through the amplifier gain of about 4. The wells are now at vdd and ir carries a 50 fF capacitor. The bench then prints a ratio of 19.5 and a 1 fC step of 39.7 mV.

Power-up is still slow. Early in the supply ramp vgf is low, so Mr charges ir to about 0.65 V, and the bias sink on ir starts only near 55 us. The amplifier then holds vgf at about 0.45 V (0.2 V above its final value) while ir slews down at 100 pA over 50 fF, and the loop settles only near 240 us at tt. That is why the bench places its first charge at 260 us. At ss_cold and ff_hot the loop has not settled by 250 us. A fix needs the amplifier output to stay near its final value while ir is high. That means an output level that tracks the PMOS threshold, or a limit on how far vgf can move, together with an earlier start of the bias sink.

At 4 fC the step is still 10 % above 25 fF worth of charge (44 mV/fC against 39.7 at 1 fC), because vgf follows the output through the gate-to-source capacitance of the reset devices and couples back into the input through Mf. A 2 pF capacitor on vgf made this worse in one run (46 mV/fC), so it was taken out.
