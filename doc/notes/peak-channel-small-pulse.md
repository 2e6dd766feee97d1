# Peak detector: armed version in the whole channel, not kept

The peak detector whose found gate is armed by the pulse (see the notes on the armed found gate, the cold operating point, the held error and the found kick) met its block testbench and gave 52 to 56 deg of tracking-loop margin at every corner in the loops bench. In the channel bench it failed the check that vsh returns to its baseline without undershoot after the 0.25 fC charge, which allows 1 % of the peak (0.19 mV).

| Channel run (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| armed version, tracker off at 0.75 of the rest current | 0.19 mV undershoot, 0.25 fC held 15.5 mV | not run | not run |
| threshold at 0.9 of the rest current | 0.22 mV undershoot | not run | not run |
| with the XM6 stand-in and the slower arm discharge | 0.29 mV undershoot | calibration late, 0.25 fC held 14.7 mV | 0.45 mV undershoot |
| latch version (the cell) | 0 failed checks | see the README | see the README |

The step on vbp when found rises was reduced by the XM6 stand-in, and a small-pulse deck without the channel's calibration and resets then showed no dip. In the channel the 0.25 fC charge comes 1 us after a peak reset, while vsh is still settling from the charge that the reset puts on it, and the dip remained. The version also releases its hold 20 to 50 us after a pulse, when the arm node has leaked away, so a held level is only valid until then.

The cell in the tree is therefore the latch version, with its negative margin at 1.3 uA of tracking current (listed in signoff/pending). The next step is a found transition that draws no charge from vbp or vsh, and an arm node that holds until the next reset.
