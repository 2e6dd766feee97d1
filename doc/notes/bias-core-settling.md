# Bias: slow core current after start-up

With the sinks fixed, the startup bench at tt showed the unit currents still 1 % off until about 7 us after the ramp. The start-up kick leaves the beta multiplier at about 1.46 uA at the end of the ramp, 24 % above its final current, and the core then relaxed with a time constant of about 1.2 us. The PMOS mirrors on pcore were 8 um long, and their gate area (about 1200 um2, near 12 pF) sat on the core's slow node.

Every PMOS mirror on pcore is now 4 um long at the same W/L. The capacitance falls by four and the unit currents settle 0.85 us after the ramp at tt (1.2 us at ss_cold). The final current moved by less than 1 %. On the 1 ms ramp every output is within its band 23 us (tt) before the ramp ends, against 17 us with the old block, so the supply dependence of the block as a whole is not worse.
