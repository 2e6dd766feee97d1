# Bias: slow Ir and 20 Ir sinks

In the startup bench at tt (schematic, 1 us supply ramp) the sinks on ir and i20 reached 1 % of their final value only 39 us after the ramp, against 7 to 8 us for the rest of the block. The reference node nref was fed 1 nA from a stack of 25 PMOS divider units and had to rise about 0.4 V over the 0.1 pF compensation capacitor and the follower gate. Raising the current with the old sink unit (w = 0.15 um, l = 40 um) meant more units on the gate line, and two such attempts oscillated.

The reference now carries 10 nA into 100 sink units, and a sink unit is w = 0.15 um, l = 10 um. The output sinks are single units of the same size, so the ratios are exact and the gate line holds 121 small units. A first try with the old 40 um channel built as a stack of ten 4 um devices was still slow. The gate settled 1.9 us after the ramp, but Ir kept rising for another 2.5 us, because the charge of a 40 um channel at 100 pA takes microseconds to build up. A second try that took part of the reference from a stack of twelve 10 um PMOS divider units had the same fault (sinks at 4.8 to 5.6 us), so that share now comes from NMOS unit copies of the core at the microampere level.

The sinks now settle 2.4 us (tt), 3.4 us (ss_cold) and 2.8 us (ff_hot) after the ramp, with one overshoot of 4 % (tt) and 8 % (ss_cold) and none at ff_hot. The single Ir unit has about 1.5 um2 of gate, so its mismatch is larger than before. Five fixed-seed mismatch runs at tt gave Ir from 95 to 115 pA, and the 20 Ir sink from 1.96 to 2.07 nA. Doubling the unit to w = 0.3 um, l = 20 um slowed the sinks to 7 us (tt) and 8.6 us (ss_cold), so it was not kept.
