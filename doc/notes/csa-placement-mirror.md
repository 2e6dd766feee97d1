# CSA start placement: mirror gate discharging into the input

In the power-up run of the fifth-round start phase at tt the output rose from 0.557 V to 0.572 V while the placement tail faded (8 to 10.5 us), before late fell. The mirror of the placement stage had w=0.5u l=8u devices, about 70 fF on its gate node. As the tail current fell, that gate discharged only through its own diode, so the mirror output kept sinking a current from the input that decays roughly as 1/t, about 0.35 fC in all, while the reference side had stopped sourcing.

The mirror is now w=0.3u l=1u and its gate is clamped to vss by lateb at the same time as its source is lifted. The lift at tt fell to about 1 mV and the output error at 12 us from 18 mV to 6 to 8 mV at tt and ss_cold. The long devices are not needed for leakage, because the mirror output has its source at vdd after the start. At ff_hot the output is still lifted by about 40 mV when late falls, because the tail has not yet faded there.
