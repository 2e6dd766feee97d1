# CSA power-up: replica node charged on the ramp, output starting low

A power-up run of the csa with the bias block and an ideal 100 pA sink on ir from 3 us (standing for a fast bias sink) showed two separate causes of slow settling at tt.

The replica node is charged during the supply ramp. The vdd ramp and vout_ref's overshoot to 0.66 V at 1 us drive ir to 0.43 to 0.46 V by 2 us, before the replica amplifier is biased. From there ir can only fall at 100 pA over its capacitance (about 55 fF with the 50 fF capacitor), so vgf sits 0.1 V above its final value for tens of microseconds. A scratch variant with Mr at w=1u l=9u (same W/L, half the gate-to-drain capacitance), 6 fF instead of 50 fF on ir and an NMOS follower from ir to vgf brought vgf within 10 mV at 15 us and within 0.1 mV at 20 us at tt, but at ss_cold ir ended at 0.29 V with vgf still falling at 60 us, and the charge spread of the csa bench rose from 14 % to 47 %. It was not kept. A fix needs a lower limit on vgf that tracks the PMOS threshold (so Mr cannot charge ir faster than about 1 nA), together with the smaller ir capacitance.

The output also starts low. The charge amplifier closes its loop while vcm rises from 0.08 V to 0.35 V, with nearly no voltage across Cf, so the output settles near 0.31 V instead of 0.55 V. Mf can only lower the voltage across Cf, so the output then rises at the leakage rate of 4 mV/us and needs about 60 us at tt, whatever the replica loop does. A fix needs a start-up path that draws current from the input while the output is well below its rest level (for example a small comparator of out against vout_ref driving an NMOS sink on the input), or a start that leaves the output above its rest level, from where Mf settles it within about 2.5 reset time constants (15 to 20 us).

## Present cut

With the reset gate fed from vgr through about 1 Mohm and the high clamp XMu, the input reaches vcm within about 3 us of the ramp at tt, and the current into iz is within 0.4 nA of its final value by 15 us at tt. The output still starts low, 0.12 V below its 50 us value at 10 us, and rises at the leakage rate, so it is not within a few mV of its rest by 15 us at any corner. At tt ir is overcharged to about 0.44 V during the ramp, through the channel capacitance of XMr while vgr swings, and then falls at 100 pA over its 50 fF (about 2 mV/us), so vgr and vgf are still 0.15 V high at 15 us. At ss_cold ir settles by 20 us but the output is 0.1 V low at 20 us, and at ff_hot the output is 25 mV high at 20 us.

The recovery run at ss_cold depends on this. Its operating point fails at ss_cold, the transient start leaves ir near 0.86 V, and the output is still near 0.82 V at 60 us, so a pulse clips. The csa bench at ss_cold, whose operating point converges, rests correctly (output 0.49 V, ir 0.29 V). A fix still needs a fast discharge path for ir that is off in regulation, and a start that leaves the output above its rest level with vgf near its final value.
