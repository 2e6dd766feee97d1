# CSA operating point at ss_cold

With the start phase in the cell, the pole deck of the loops bench at ss_cold stops with "AC operating point failed", where the cell without the start phase passes. This holds both for the bench that starts from zero and for the bench that seeds every operating point from the end of a 30 us power-up transient. The csa deck passes at ss_cold (80 degrees) with the seed. The recovery and noise circuits find no operating point at ss_cold with either cell, so the recovery run starts from a transient operating point and the noise run has none.

The solution itself is well conditioned. Started from the node voltages of a converged run, the operating point of the pole deck and of the recovery circuit converges directly at ss_cold, with and without the 1 Tohm shunt of the loops bench. The failures are failures to reach that solution. From zero, direct Newton iteration fails, and then gmin stepping and source stepping fail as well. The cell without the start phase already needs source stepping at tt, and adding one device with an isolated drain node (XMs1, even with its gate at vdd) moves the ss_cold pole deck from direct convergence to source stepping.

Three nodes of the cell are set by leakage alone in some state.

| Node | State | Seen as |
|---|---|---|
| xt2, between XMxg and XMxt | after the start, both devices off | 0.795 V in the 30 us seed against 0.06 V at DC with the shunt |
| vgf and vgm, the reset gate feed | supply below about 0.75 V at ss_cold | vgr 0.095 V against vgf 0.333 V at 0.73 V in a supply sweep |
| s1, the first timer | vbn not yet up | floating, only XMs1 drain and a capacitor |

The feed has a dead band at low supply, because its NMOS (gate at vdd) and PMOS (gate at vss) are both off for a gate level between vdd less an NMOS threshold and a PMOS threshold. Source stepping has to cross it. A feed of two 600 kohm rppd resistors removes the band and lets the recovery circuit converge with the 1 Tohm shunt, but not without it, and the pole deck still fails, so it was not kept. The supply sweep of the recovery circuit also stops at 0.74 V with the cell without the start phase, and the bias core is known to fail gmin and source stepping at ss_cold.

Swapping the placement tail stack, so that xt2 is held at vdd by the vbp device, lets the seeded pole deck converge at ss_cold (pole 73.9 degrees, filter 65.4 degrees). The csa deck then falls back to a transient operating point and prints no crossing, and the power-up run gets worse (iz within 0.1 nA only at 34 to 40 us, out 70 mV high at 12 us at ff_hot), so it was not kept either. The operating point at ss_cold is not fixed.

## Fix

The cell now pulls xt2 to vss with a small NMOS on lateb (XMxy) once the start has ended, so no node of the placement stage is left to leakage in regulation. With that device, and with the loops bench seeding from a 60 us power-up transient instead of 30 us, every loops deck converged at ss_cold, tt and ff_hot (csa 80.3, 78.0 and 77.1 deg, schematic). The csa deck's phase was at first rejected at ss_cold because the sanity check of negative feedback read the phase at 1 kHz, where the CSA loop already lags by 90 deg (-90.004 deg, read as 270 deg). The check now reads the phase at 10 Hz, where every loop lies within 67 deg of zero.

The recovery, noise, mismatch and leakage benches now set the transient operating point of ngspice to 60 us (optran), which it uses only after gmin and source stepping fail. The default 10 us left the CSA off its rest at ss_cold, and the recovery run read 1.04 % undershoot and the noise run 173 e- with a Mf share of 2 e-. With 60 us they gave 0.40 % and 94.7 e- at ss_cold.
