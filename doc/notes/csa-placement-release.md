# CSA start placement: output kick at the end of the start

With the placement stage faded by its timer and shut off by the late signal, the output is within 5 mV of its rest at the end of the start phase at tt and ss_cold (27 mV high at ff_hot). It then moves up by 15 to 20 mV at tt and about 40 mV at ff_hot when late falls, which is 0.5 to 1 fC taken from the input. The step coincides with the pull-down of the common source of the placement pair, which falls by about 0.9 V while the reference-side PMOS, whose drain is the input, is no longer able to correct it. From above its rest the output then returns with the reset time constant, so it is within 3 mV only at 23 us (tt) and 32 us (ff_hot).

This is not fixed. The common source needs a smaller swing at shut-off (pulled to a level just below vout_ref plus a threshold instead of vss, if its leakage at ff_hot allows), or a cascode between the reference-side device and the input, so that the swing does not couple into the input.
