# Peak detector: found gate armed by the pulse

This round was not adopted. Two later rounds, in the notes on the cold operating point, the held error and the found kick, made this version the cell.

The guarded version (tracker and rest sink on Ch through switches whose far sides are parked on held in hold) was taken up again with three changes. First, found is a combination of blanking, tracker-off sense and an arm node, with no latch. The arm node is a 150 fF capacitor charged when a copy of the tracker current exceeds 1.5 times the rest current, cleared by the blanking and discharged by an 8 nA vbn sink. At DC the arm node therefore sits at ground and found is low, so Ch is held by the closed loop. Second, in hold the gate of XM1 moves from vsh to held and the first-stage output is pulled to ground. The input pair then stays at the operating point it had at the peak, so Ch no longer follows the tail as vsh falls. Third, the tracker-off threshold was raised to 0.75 times the rest current, so found rises sooner after the peak.

The block testbench ran without a shunt at every corner and gave the figures below (mV, held minus the vsh peak).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rest error | 0.43 | -0.03 | 1.25 |
| 0.25 fC | -2.45 | -2.70 | -1.64 |
| 1 fC | -0.72 | -1.17 | -0.03 |
| 4 fC | 3.94 | 3.98 | 4.20 |
| 2 fC | 1.00 | 0.58 | 1.54 |
| droop over 2 us | 0.053 | 0.047 | 0.041 |

With the loops deck and its 1 Tohm shunt, the margins were 72.0 deg at rest, 63.5 deg at 1.3 uA and 89.5 deg for the buffer at tt, and 74.5, 66.7 and 90.4 deg at ss_cold. The 4 fC pulse is held 4 mV high, because the loop lags on the rising edge and overshoots the peak by that much. The ff_hot rest error of 1.25 mV is also above the 1 mV limit.

The version was not adopted, because at ss_cold the operating point still failed even with the shunt. The pole deck found a point with the loop gain at 253 deg at low frequency, and the peak deck at the reset point found no crossing after gmin and source stepping both failed. The present cell passes both. Without the shunt, the present cell also fails the rest and pole decks at ss_cold, so that shunt cannot be dropped yet. The next step is to find which node leaves the ss_cold point ill-conditioned. The candidates are the arm node, the comparator nodes and the switched input of XM1. After that, the overshoot at 4 fC must be reduced.
