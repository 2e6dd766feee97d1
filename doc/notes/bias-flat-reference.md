# Bias: flat vout_ref and vcm

The bias block of this note is the flat bias, which is not adopted (see the note on it); the tree keeps the PTAT bias.

The reference string was fed by three copies of the PTAT core current, so vout_ref and vcm followed temperature and the rppd corner. The CSA output rests at vout_ref, and at ff, 70 C, 1.08 V (bcs passives) vout_ref was 0.66 V and the output 0.635 V. The string now carries the reference current of the sinks (the Vgs of a unit NMOS across an rppd resistor plus two cascoded core units) and a small PTAT share. The supply detector keeps a PTAT gate level of its own (one core copy into 505 kohm), because its threshold relies on that rise.

## Results

Bias block alone after a 1 us ramp (private sweep deck, schematic, 30 us):

| Corner | vout_ref (V) | vcm (V) |
|---|---|---|
| tt, 27 C, 1.2 V | 0.542 | 0.346 |
| ss_cold | 0.539 | 0.346 |
| ss_cold_bcs | 0.569 | 0.363 |
| ff_hot | 0.572 | 0.364 |
| ff_hot_low | 0.562 | 0.359 |
| ff_hot_wcs | 0.529 | 0.337 |

At the six corners of the project and the crossings, vout_ref lies within 0.529 to 0.572 V, inside 0.55 V +/-25 mV. Over the full grid of process (tt, ss, ff, sf, fs), 0 and 70 C, 1.08 and 1.32 V and both rppd corners it spans 0.443 V (ff, 0 C, wcs, 1.08 V) to 0.664 V (ss, 70 C, bcs, 1.32 V). At tt it still rises from about 0.50 V at 0 C to 0.60 V at 70 C. The flatness therefore holds only where process and temperature move together, as at every corner the project signs off, and the requirement over the whole range is not met.

The CSA bench at a private corner of ss, 70 C, 1.08 V (bcs) showed the cost: the output rests at 0.639 V, the 4 fC top at 0.792 V sits 9 mV under the ceiling, and the pole-zero ratio is 18.45. At tt, 70 C, 1.08 V the margin is 87 mV (ratio 19.43).

## Why the full range is out of reach here

Only rppd, cmim and sg13_lv devices are used, so the falling term must be a MOS gate-source voltage. A sweep of single diode-connected devices at fixed current gave at best a process spread (ss against ff) of 61 mV for a temperature slope of -0.98 mV/K (w = 40 um, l = 10 um, 50 nA). Cancelling the PTAT slope with such a term leaves about +/-44 mV of process spread, and the unit NMOS used here (w = 1 um, l = 2 um, -0.68 mV/K, 89 mV spread) does worse. A bipolar Vbe, a trimmed reference or a wider tolerance would be needed. This is a decision for the plan and is listed in signoff/pending.

## Attempts

1. vout_ref from its own branch (a copy of the reference current into about 1 Mohm) with vcm left on the PTAT string. At ff_hot vcm stayed at 0.425 V, which left the replica device XMr 0.12 V of source-drain voltage. In the CSA power-up bench the replica loop railed when the start phase released, the gate of XMr kicked ir to 0.72 V, above vout_ref, and ir then returned at the 100 pA of the sink, so the output took about 90 us to settle. A 1 pF capacitor on vout_ref made it worse. Feeding the whole string with the flat current, so that vcm follows vout_ref, fixed it.
2. The core share as one uncascoded unit. Its drain sits near vdd, and its current rose 6.6 % from 1.08 to 1.32 V at ff, 70 C. vout_ref then rose 21 mV over the supply range, and on the 1 ms ramp vcm trailed vcmraw by 12 mV after the filter bypass opened, so the startup bench printed 12.7 us (ff_hot) and 11.3 us (ff_hot_wcs) of slow-ramp settling against 5 us. With a cascode on the vcasn line the rise is 8 mV and the slow ramp settles 7 us or more before its end at every corner.
3. Longer PMOS mirrors on vtout (8 um) did not change the supply rise, which came from the core share.

Note that the old block also left vcm about 7 mV under vcmraw at the end of a slow ramp, creeping up with the filter's time constant of about 300 us. The startup bench measures against the last sample of the run, so a slow creep passes it.
