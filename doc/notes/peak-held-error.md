# Peak detector: held error at the large and small pulses

The peak detector with the armed found gate held a 4 fC pulse (300 mV) 3.9 to 4.2 mV high and a 0.25 fC pulse 1.6 to 2.7 mV low in its block testbench, and its rest error at ff_hot was 1.25 mV.

The large-pulse error grows in proportion to the amplitude, about 2.3 % of it. Near the peak of the shaper pulse the tracker current is still about 110 nA, and the first stage must swing the tracker gate through about 0.1 V on the 1.5 pF Miller capacitor before the tracker turns off. Hold overshot the vsh peak by 8 mV at 4 fC and then lost about 2.4 mV to the 30 nA rest sink before found rose. Doubling the tail to 16 uA halves the slope. Halving the Miller capacitor instead made it worse (5.7 mV at 4 fC), so the first-stage current and not the loop bandwidth sets the overshoot.

The small-pulse error is mostly a fixed step of about 2 fC taken from Ch when found rises. The switches on Ch turn off, and the first stage is pulled to ground, which couples through the drain overlap of XM2. A small NMOS with source and drain on Ch and its gate on guard returns about half of that charge. A larger one returns more, but its gate leakage at ff_hot raised held by 0.33 mV in 2 us. A capacitor from guard would not leak, but the smallest cmim gives about twice the charge needed.

The rest error came from XM6, which works with only 0.19 V across it at ff_hot and then delivers 4 % less than its nominal current. XM5 was made 10 % narrower than a density copy of XM3, and the preset diode XMfd was scaled to two copies of the new XM5, so the first stage is preset to its own rest level and the tracker is at its rest current when the preset ends.

The block testbench gives the figures below (mV, held minus the vsh peak, or held minus vsh for the clear).

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| rest error | -0.55 | -0.14 | 0.71 |
| 0.25 fC | -2.80 | -2.33 | -0.99 |
| 1 fC | -1.77 | -1.12 | 0.01 |
| 2 fC | -0.52 | 0.09 | 1.00 |
| 4 fC | 1.88 | 2.12 | 2.69 |
| 1 fC after 4 fC | -1.80 | -1.14 | 0.00 |
| droop over 2 us | 0.01 | 0.00 | -0.20 |
| 4 fC clear, 0.5 us into the reset | -2.19 | -0.73 | -0.99 |
| 4 fC clear, end of the reset | -1.01 | -0.30 | -0.30 |

The larger tail lowers the margin at 1.3 uA of tracking current from 63.5 to 52.4 deg at tt, 56.5 deg at ss_cold and 51.7 deg at ff_hot. It also raises the block current to 72 uA at tt, above its 60 uA budget. A 20 uA buffer output stage would bring back 10 uA with the same held errors at tt and ff_hot and 81.5 deg of buffer margin at tt, but in that version the ss_cold testbench found no operating point at all (timestep too small at xbias.ncore).
