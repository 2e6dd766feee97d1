# CSA start phase: switch and release

The start phase connects a small transconductor, which compares out with vout_ref, to the input for the first few microseconds. A PMOS switch with its well at vdd never conducted: with the input at 0.35 V the reverse body bias raised its threshold above the gate drive, the output stayed at the low rail and the input sat 5 mV above vcm for 50 us. An NMOS switch driven by start works, and its far side is pulled to vdd after the start, so the off switch has a negative gate-source voltage and does not leak into the input.

At release the switch, the filter shorts and the transconductor tail turn off together, and about 1 fC reaches the input, so out restarts 40 to 50 mV above its rest. A starved falling edge of start, with a short from vgr to vgf during the start, made it worse at tt (1 uA into iz and vout_ref 12 mV low at the release) and upset the bias block at ff_hot. Neither change is in the cell.
