# CSA power-up: replica node charged on the ramp, output placement

## What holds now

The cell now carries the start phase of the fifth round with the committed replica (XMr w=2u l=18u, 50 fF on ir), a smaller, clamped placement mirror, and a pull-down on the placement tail source (see the note on the operating point). The power-up bench (a 1 us supply ramp with the bias block, the detector model and the loads of the recovery run) takes the final values from 58 to 60 us and prints the last exit from a band of 3 mV (out, vgf, ir) or 0.1 nA (iz), counted from the start of the ramp, and the errors at 12 us.

| Corner | out | vgf | ir | iz | out error at 12 us | iz error at 12 us |
|---|---|---|---|---|---|---|
| tt | 13.4 us | 17.7 us | 8.4 us | 11.1 us | +6.2 mV | -0.01 nA |
| ss_cold | 26.1 us | 26.7 us | 12.7 us | 20.8 us | +7.7 mV | +0.54 nA |
| ff_hot | 18.6 us | 23.9 us | 12.5 us | 11.9 us | +32.7 mV | +0.09 nA |

The target of out within 3 mV and iz within 0.1 nA by about 13 us from the start of the ramp is met for iz at tt and ff_hot and nearly for out at tt. It is not met for out at ss_cold and ff_hot, nor for iz at ss_cold, where the start phase ends near 12.5 us because both timers run on the slow ss currents.

| Recovery run | settle_pct | undershoot_pct | Operating point |
|---|---|---|---|
| tt | 0.47 | 0.37 | converges by source stepping |
| ss_cold | 0.42 | 1.04 | transient start |
| ff_hot | 0.13 | 0.33 | converges by source stepping |

These recovery figures are with the bias block, peak detector and shaper committed after the sixth round. With the cells of the sixth round they were 0.52 and 0.17 % at tt, 0.48 and 0.62 % at ss_cold and 0.20 and 0.05 % at ff_hot, so the undershoot at ss_cold now exceeds 1 %. The committed cell gives 12.0 and 19.1 % at ss_cold with the present cells. The csa bench at tt printed 36.53 mV/fC at 1 fC, 36.76 mV/fC at 4 fC, 39.7 uA, a reset time constant of 6.6 us and a pole-zero ratio of 19.49 in the sixth round (not rerun, the cell is unchanged). The noise bench at tt prints enc_e = 94.2 at a peaking time of 545 ns.

| Loops bench | csa | pole | filter |
|---|---|---|---|
| tt | 78.0 deg | 71.5 deg | 66.8 deg |
| ff_hot | 77.1 deg | 65.8 deg | 69.3 deg |
| ss_cold | 80.3 deg | no operating point | not run |

The operating point at ss_cold is described in the note on the operating point.

## Seventh round

The cell is unchanged by this round. Copies of the input leakage on ir, described in the note on the leakage copy, place out at vout_ref at ff_hot but slow the replica loop and overcompensate at tt. A swapped placement tail stack fixes the ss_cold pole deck but costs the power-up settling, and a resistor gate feed does not fix the operating point, as described in the note on the operating point. The ss_cold start phase still ends near 12.5 us.

## Sixth round

Three variants were run on the fifth-round candidate. The settling times are counted from the start of the ramp.

| Variant | Corner | out | iz | out error at 12 us |
|---|---|---|---|---|
| fifth round as left | tt | 22.7 us | 15.0 us | +18.3 mV |
| plus a vgr to vgf short until late falls | tt | 20.9 us | 15.0 us | +17.5 mV |
| plus a vgr to vgf short until late falls | ff_hot | 56 us | 47 us | +83 mV |
| small mirror with a gate clamp (w=1u l=9u XMr, 10 fF) | tt | 17.8 us | 14.2 us | +7.5 mV |
| small mirror with a gate clamp (w=1u l=9u XMr, 10 fF) | ss_cold | 21.5 us | 12.9 us | +6.1 mV |
| small mirror with a gate clamp (w=1u l=9u XMr, 10 fF) | ff_hot | 32.2 us | 11.9 us | +48.6 mV |
| small mirror with a gate clamp, committed XMr and 50 fF (now in the cell) | all | see the table above | | |

The short from vgr to vgf put the reset gate load on the replica amplifier, and at ff_hot ir latched near 0.78 V after the hold was released, so it was dropped. Most of the lift of out at tt came from the placement mirror, as described in the note on the placement mirror. With the short replica device and 10 fF the recovery run gave 0.63 % at tt and 1.21 % at ss_cold, so the committed replica was put back.

Two errors remain. At tt the placement holds out about 4 mV above vout_ref, against a final value 1.6 mV below it. At ff_hot the final out is 17 mV below vout_ref, because about 37 pA of gate leakage of XM1 and 10 pA from XMu enter the input, so XMf carries 53 pA against the 100 pA of XMr, and out returns from the placement with a reset time constant of about 12 us. A leakage copy of the same devices on ir, or a comparison that does not rely on vout_ref, is needed there. A stage that fades earlier (XMxg 40 um long) gave 16.5 us at tt but +63 mV at 12 us at ff_hot, because the tail then still fades when late falls.

## Fifth round

The candidate adds a start phase with two timers, both discharged or charged by one bias unit so that they start only once the bias is up. The first (0.15 pF, about 4.5 us at tt) holds ir at vcm through a small NMOS switch until the replica amplifier is biased, which removes the overcharge of the ramp. The replica device is XMr at w=1u l=9u with 10 fF on ir, as described in the note on the replica capacitor. The second (0.26 pF charged by a vbp-biased PMOS, 9 to 11 us) shorts the vbn and vbp filters and enables a 50 nA PMOS-pair stage that places out at vout_ref by driving the input directly. There is no switch in the input path. The stage tail fades as the timer node rises, and only then is the stage shut off, as described in the notes on the placement pair, its leakage and its release.

| Run | Corner | out | vgf | ir | iz |
|---|---|---|---|---|---|
| settling time, candidate | tt | 22.9 us | 19.0 us | 6.4 us | 15.3 us |
| settling time, candidate | ff_hot | 32.1 us | 24.7 us | 5.9 us | 12.3 us |
| settling time, candidate | ss_cold | 23.7 us | 14.8 us | 9.0 us | 18.8 us |
| error at 12 us, candidate | tt | +18.9 mV | +4.5 mV | -0.4 mV | +0.14 nA |
| error at 12 us, candidate | ff_hot | +48.8 mV | -7.6 mV | -0.7 mV | +0.13 nA |
| error at 12 us, candidate | ss_cold | +9.3 mV | +13.1 mV | -0.7 mV | +3.9 nA |

The candidate settles to the rest values of the csa bench at every corner. The replica node now meets the target everywhere, but the output does not, because the shut-off of the placement stage lifts it by 15 to 40 mV just after the start. Its recovery run gives 0.24 % settling and 0.27 % undershoot at tt, 0.47 % and 0.48 % at ss_cold (operating point still through the transient start) and 0.18 % and 0.06 % at ff_hot. The ss_cold case is fixed, but the tt settling is twice that of the present cell, mostly because of the faster replica loop (0.15 % with the present XMr and 50 fF in the same candidate). The csa bench at tt is unchanged by it (36.5 mV/fC at 1 fC, 36.7 mV/fC at 4 fC, 39.7 uA, pole-zero ratio 19.49). The loop margin was not rerun. Every run in this note uses the committed shaper, discriminator and peak detector.

## Earlier rounds

### First round

A power-up run of the csa with the bias block and an ideal 100 pA sink on ir from 3 us (standing for a fast bias sink) showed two separate causes of slow settling at tt.

The replica node is charged during the supply ramp. The vdd ramp and vout_ref's overshoot to 0.66 V at 1 us drive ir to 0.43 to 0.46 V by 2 us, before the replica amplifier is biased. From there ir can only fall at 100 pA over its capacitance (about 55 fF with the 50 fF capacitor), so vgf sits 0.1 V above its final value for tens of microseconds. A scratch variant with Mr at w=1u l=9u (same W/L, half the gate-to-drain capacitance), 6 fF instead of 50 fF on ir and an NMOS follower from ir to vgf brought vgf within 10 mV at 15 us and within 0.1 mV at 20 us at tt, but at ss_cold ir ended at 0.29 V with vgf still falling at 60 us, and the charge spread of the csa bench rose from 14 % to 47 %. It was not kept. A fix needs a lower limit on vgf that tracks the PMOS threshold (so Mr cannot charge ir faster than about 1 nA), together with the smaller ir capacitance.

The output also starts low. The charge amplifier closes its loop while vcm rises from 0.08 V to 0.35 V, with nearly no voltage across Cf, so the output settles near 0.31 V instead of 0.55 V. Mf can only lower the voltage across Cf, so the output then rises at the leakage rate of 4 mV/us and needs about 60 us at tt, whatever the replica loop does. A fix needs a start-up path that draws current from the input while the output is well below its rest level (for example a small comparator of out against vout_ref driving an NMOS sink on the input), or a start that leaves the output above its rest level, from where Mf settles it within about 2.5 reset time constants (15 to 20 us).

### Committed cell before this round

With the reset gate fed from vgr through about 1 Mohm and the high clamp XMu, the input reaches vcm within about 3 us of the ramp at tt, and the current into iz is within 0.4 nA of its final value by 15 us at tt. The output still starts low, 0.12 V below its 50 us value at 10 us, and rises at the leakage rate, so it is not within a few mV of its rest by 15 us at any corner. At tt ir is overcharged to about 0.44 V during the ramp, through the channel capacitance of XMr while vgr swings, and then falls at 100 pA over its 50 fF (about 2 mV/us), so vgr and vgf are still 0.15 V high at 15 us. At ss_cold ir settles by 20 us but the output is 0.1 V low at 20 us, and at ff_hot the output is 25 mV high at 20 us.

The recovery run at ss_cold depends on this. Its operating point fails at ss_cold, the transient start leaves ir near 0.86 V, and the output is still near 0.82 V at 60 us, so a pulse clips. The csa bench at ss_cold, whose operating point converges, rests correctly (output 0.49 V, ir 0.29 V). A fix still needs a fast discharge path for ir that is off in regulation, and a start that leaves the output above its rest level with vgf near its final value.

### Fourth round (not in the cell)

The cell is unchanged by this round, because no variant met the power-up targets at all three corners. The figures below are from scratch power-up runs (1 us ramp, bias block, detector, ir and iz sinks from the bias block, 120 us) and from the recovery run. The settling time is the last exit from a band of 3 mV (out, vgf, ir) or 0.1 nA (iz), counted from t = 0.

| Variant | Corner | out | vgf | ir | iz |
|---|---|---|---|---|---|
| present cell | tt | 119 us | 54 us | 39 us | 27 us |
| start phase, 10 fF on ir | tt | 20 us | 21 us | 8 us | 13 us |
| start phase, 10 fF on ir | ff_hot | no settling, ir swings by 0.3 V | | | |
| start phase, 10 fF on ir | ss_cold | timestep too small at 0.9 us | | | |

The start-phase variant adds a timer (0.15 pF from vdd, discharged by a vbn-biased device, about 4.5 us at tt), which shorts the vbn and vbp filters and enables a 50 nA transconductor that sinks current from the input until out equals vout_ref. It also adds a discharge device on ir gated by the replica amplifier's mirror node, and cuts the ir capacitor to 10 fF. At tt the output and vgf are within 3 mV by about 20 us and iz within 0.1 nA by 13 us. The release of the start switch still puts about 1 fC on the input, so out restarts 40 to 50 mV high. Its recovery run gives 0.17 % and 0.38 % at tt, 0.43 % and 0.26 % at ff_hot, and 2.1 % and 13.6 % at ss_cold, where the operating point now converges but the pulse still sits on a settling replica loop.

Note that out cannot come within a few mV 11 us after its start unless it is placed within about 10 mV of its final value. Near rest it settles with the reset time constant (6.6 us at tt, 12.4 us at ff_hot), whichever side it starts from. The placement against vout_ref is 10 mV off at tt and 22 mV off at ff_hot, where Mf carries only about 60 pA of the leakage at rest.
