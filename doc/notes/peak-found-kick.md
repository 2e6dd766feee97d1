# Peak detector: vbp kick when found rises

In the channel at tt with the peak detector whose found gate is armed by the pulse, vsh went below its rest level for a few microseconds after a 0.25 fC pulse (18 mV peak). A small-pulse deck (bias, CSA, shaper, discriminator and the peak detector, a 1 us peak reset at 8 us and the charge at 10 us) showed vsh 0.19 mV below its settled rest of 152.19 mV at 14 us. The older cell with the latch gave almost the same trough, but its figure was hidden because its pre-pulse baseline was still recovering from the peak reset. With the peak detector replaced by a 40 fF load, vsh never went below its rest level, so the trough came from the peak detector.

## Cause

The charge into the detector pins was measured with zero-volt sources on vbp, vbn and vsh. When found rose, about 12 fC left vbp, nearly all of it through the gate of XM6. In hold the first stage is pulled to ground, XM5 turns off and XM6 pulls the tracker gate to vdd, so XM6 leaves saturation and its channel charge changes. This raised vbp by 0.7 mV. Because vbp recovers with a time constant near 1 us and sets every PMOS current of the CSA and the shaper, vsh followed with a trough some microseconds later. The charge into vsh itself (from the input switches of XM1) was below 0.2 fC and the charge into vbn below 0.3 fC, so neither mattered.

A second event came from the arm node. Its 8 nA discharge let found fall about 11 us after the pulse. The loop then left its rails, held fell 7 mV below vsh before it recovered, and XM6 returned its charge to vbp, which gave a 1.2 mV trough in vsh at 23.5 us.

## Fix

A copy of three quarters of XM6 (XM6d) is switched onto the preset diode XMfd by guard, so in hold it takes the gate charge that XM6 gives up, and the supply current stays nearly constant. The copy is smaller than XM6 because its drain falls by about 0.75 V while that of XM6 rises by only 0.1 to 0.3 V. The preset diode is used because it is idle outside the reset. A first version with its own stacked diodes below the switch left two nodes without a DC path in tracking, and the small-pulse deck then found no operating point at ss_cold. A slow ramp on the switch gate was also tried and made the trough larger, because XM6 gives up most of its charge in the first 0.1 us.

The arm node is now discharged by about 2 to 5 nA (3 nA at tt) from a local mirror (XMab, XMad, XMa6) instead of a vbn device, so found stays up for about 20 us after the pulse at ff_hot, 32 us at tt and 50 us at ss_cold. XMa6 also no longer pulls 10 fC from vbn when the reset clears the arm node.

## Results

Small-pulse deck, vsh minimum from 10.5 to 13 us against the mean from 9 to 9.95 us (a negative value means no dip), and held at 12 us against the vsh peak:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| dip, 10.5 to 13 us (mV) | -3.81 | -0.20 | -0.06 |
| dip, 10.5 to 25 us (mV) | -2.59 | -0.02 | 0.00 |
| held error (mV) | -2.09 | -1.70 | -0.54 |

Block testbench (mV):

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| rest error | -0.55 | -0.14 | 0.67 |
| 0.25 fC | -2.22 | -1.66 | -0.38 |
| 1 fC | -1.25 | -0.63 | 0.45 |
| 2 fC | -0.05 | 0.49 | 1.38 |
| 4 fC | 2.33 | 2.49 | 3.03 |
| 1 fC after 4 fC | -1.29 | -0.63 | 0.44 |
| droop over 2 us | -0.08 | -0.10 | -0.27 |
| 4 fC clear, 0.5 us into the reset | -2.14 | -0.52 | -0.87 |
| 4 fC clear, end of the reset | -0.90 | -0.23 | -0.17 |

The 4 fC error at ff_hot is 0.03 mV above its 3 mV limit, which comes from the loop overshoot at the peak and not from this change. The droop at ff_hot is close to its limit and is set mostly by a slow recovery of the buffer after the small vbp step that remains at found. Found still falls once the arm node has discharged, and the loop then tracks again from its rails. In the small-pulse deck run to 50 us at tt this happened at 43 us. Held fell to 141 mV, 11 mV below vsh, found rose again at that level because the arm node was set once more by the tracker current, and vsh moved by 2.2 mV. A pulse must therefore be followed by a peak reset within about 20 us, until the release from hold is made clean.
