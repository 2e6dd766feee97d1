# Discriminator: floating node in the hysteresis steering

The hysteresis source reached o1 through two NMOS switches in series, gated by comp and by cal_b. While cal was high, the switch next to o1 was always off, so whenever comp fell the node between the two switches (shc) was cut off on both sides. It then held only the junction capacitance of two minimum devices and their leakage, and the comp edge kicked it. With the header's reltol of 1e-4 the bench stalled with 'timestep too small' at tt in seed 2 (at 51.6 us, on the release edge of the code 0 calibration window). A 2 fF capacitor on shc let that run through, while the same capacitor on hdump or on the tail node did not. With the capacitor on shc the first-cut bench also ran through at ff_hot, at ss_cold and in seeds 3 and 8, all of which had stalled before. Later runs showed that a small capacitor on almost any moving node can move a stall, so this is strong evidence but not proof (see the note on the timestep stalls).

The capacitor was a probe only. The steering is now one switch into o1 and one into the dump diode, driven by en and its complement. en is comp passed through a transmission gate while cal is low and is held low by an NMOS while cal is high, so every node of the steering has a driven path at all times.
