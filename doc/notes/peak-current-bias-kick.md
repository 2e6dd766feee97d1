# Peak detector, current mode: reset kicks on the shared vbp line

The first current-mode cell that met its block testbench (see the note on the current-mode design) took the gates of its PMOS current sources, and those of the unchanged buffer, from the shared vbp line. In the channel bench at tt it held every charge within 1 mV of the vsh amplitude, but failed the baseline drift row and one check. The table below gives the channel runs of this version and of the fixes (schematic, `signoff sim signoff/lunex.toml channel --corner X`).

| Version | Corner | errors | baseline_drift_mv | Failed check |
|---|---|---|---|---|
| shared vbp | tt | 1 | 4.72 | vsh 0.51 mV below its baseline after 0.25 fC |
| buffer on its own diode | tt | 0 | 0.23 | none |
| buffer on its own diode | ss_cold | 2 | 0.97 | 0.25 fC held 15.8 mV against at least 15.9 mV; vsh 2.80 mV below its level before the 1 fC charge at 55.5 us |
| buffer on its own diode | ff_hot | 0 | 0.21 | none |
| current sources on a diode too | ss_cold | 1 | 0.74 | vsh 2.30 mV below its level before the 1 fC charge at 55.5 us |
| with XCbp, the cell in the tree | tt | 0 | 0.14 | none |
| with XCbp, the cell in the tree | ss_cold | 1 | 0.16 | vsh 2.27 mV below its level before the 1 fC charge at 55.5 us |
| with XCbp, the cell in the tree | ff_hot | 0 | 0.10 | none |

## Cause

The first peak reset at 31 us clears what the peak detector caught of the front end's power-up, with held near 0.9 V. Held and the buffer tail then fall by 0.75 to 0.9 V, and the gate-drain capacitance of XMb6 (120 um wide) and XMba put about 30 fC into vbp. vbp fell by 4 mV and recovered over about a microsecond, and vsh, whose CSA and shaper currents all come from vbp, moved by 5 mV. A deck of the front end with the peak detector, a 1 us supply ramp and two resets showed the kick vanish when the buffer's vbp devices were fed from an ideal copy of vbp, which was used for the diagnosis only.

With the buffer on a diode of its own (a vbn unit into a vbp-unit PMOS diode, 1 uA) the channel at ss_cold still failed: each reset moved vsh by 0.3 to 0.7 mV, and baseline_drift_mv was 0.97 mV against 0.5 mV. The same diagnosis found the rest in XMib and XMfb, whose drains (out and casc) rise by about 0.4 V when the reset steers the whole tail into XMn, and in XMip and XMdi at the gate node. With those four devices fed from an ideal copy of vbp, vsh stayed within 0.02 mV through both resets.

## Fix

The buffer (XMbn, XMbd) and the current sources (XMin, XMid) each take their gates from a local vbp-unit diode fed by one vbn unit, so no transistor of the cell loads the shared vbp line. The block costs 2 uA more (about 60 uA at tt), and its block testbench and loop margins are unchanged within 0.05 mV and 0.1 deg.

That left one more effect in the channel at ss_cold. The resets no longer moved vsh, but baseline_drift_mv was still 0.74 mV, all of it before the first reset: vsh fell by 0.7 mV from the first search decision at 21.3 us to 28 us while the CSA settled from its power-up. The same front-end deck showed the CSA output settling about 1.5 us later than with the latch cell, whose gates put about 2 pF on vbp, and a 2 pF capacitor from vbp to vdd in that deck brought the move after 20 us down to 0.3 mV. The cell therefore keeps a 2 pF cmim (XCbp) on vbp, so the bias line carries the load with which the front end's benches were closed.

## Remaining check at ss_cold

The check that still fails at ss_cold comes from the front end. After the 4 fC charge at 50.5 us, vsh returns to within 2 mV of its baseline at 3 us and then rises again by about 2 mV over the next 2 us, so the 1 fC charge at 55.5 us starts from a raised level, and the check, which refers to the level just before the pulse, reads 2.3 mV of undershoot against 0.66 mV allowed. The front-end deck gave the same vsh within 0.01 mV with and without the peak reset between the two charges, so the peak detector plays no part in it.
