# CSA ceiling at ff, 70 C, 1.08 V

The bias block of this note is the flat bias, which is not adopted (see the note on it); the tree keeps the PTAT bias.

The high clamp XMu (gate at vbp, source at out, drain at the input) feeds the input once the output nears vdd at power-up. Its onset follows vdd, and no Mz copies its current, so any charge it carries during a pulse is lost to the pole-zero copy. At ff, 70 C, 1.08 V the first cut lost 37 % of the 4 fC charge with a top of 0.796 V.

## Ceiling figure

The csa bench now adds a 20 fC charge at 100 us, which drives the output into the clamp, and reads the clamp current from the device (`@n.xdut.xcore.xmu.nsg13_lv_pmos[ids]`). The ceiling (ceiling_v) is the output level where that current reaches 100 pA, the nominal reset current. The bench also prints the 4 fC top (top4_v) and ceiling_margin_mv, the ceiling less the top. At 70 C the clamp current falls by e for each 38 mV of output, so 80 mV of margin keeps its share of a 4 fC pulse near 1 %. The probe names the schematic instance, so the figure needs the schematic CSA core (`--schematic` where the core has a layout key). The first try with a 12 fC charge found no ceiling at ff_hot, where the clamp never reached 100 pA below 1.32 V, and the charge was raised to 20 fC.

## Results

csa bench, schematic, crossings configuration:

| Run | Rest (V) | 4 fC top (V) | Ceiling (V) | Margin (mV) | Pole-zero ratio |
|---|---|---|---|---|---|
| committed bias, old clamp | 0.635 | 0.796 | 0.726 | -70 | 12.33 |
| first flat branch (vout_ref only), old clamp | 0.518 | 0.681 | 0.723 | 42 | 19.20 |
| first flat branch, weak clamp | 0.521 | 0.683 | 0.796 | 113 | 19.48 |
| flat string, weak clamp (crossing run) | 0.533 | 0.699 | 0.793 | 94 | 19.45 |

The last row uses the cells of the crossing run, whose CSA core carries no estimated wire loads. The other corners of that run are in the crossing record, with margins of 136 mV or more.

The first flat branch lowered the top by 115 mV, more than the 30 mV expected, because the output rests below vout_ref by the uncopied input current. At ff, 70 C the input pair's gate leakage (40 pA) and the clamp and placement junctions (about 8 pA) carry half of the 100 pA leakage, so XMf and each Mz run at about 50 pA. The flat reference alone left 42 mV of margin, so the clamp is weakened from w = 4 um, l = 1 um to w = 1 um, l = 4 um (16 times). This is a change to the CSA core.

## Power-up with the weak clamp

The CSA power-up bench (tb/csa_startup.sp, schematic, private configuration) settled the output within 3 mV at 13.8 us (tt) and 22.2 us (ss_cold) with the flat bias and the weak clamp, against 13.5 and 26 us before. At ff_hot the old bias with the weak clamp settled at 28.1 us against 18.5 us with the old clamp, so the weak clamp costs about 10 us there. The flat bias at ff_hot fails this bench with either clamp, see the note on CSA power-up with the flat bias.

## Weak clamp in the drawn core

The weak clamp (XMu w=1u l=4u) was drawn into the core and extracted. `signoff run signoff/csa.toml` then passed drc, lvs and the layout fault, and the recovery bench gave 0.13 % and 0.20 % at two corners, but at ss_cold its operating point failed (transient start: timestep too small), so the row had no figure there. The same bench at ss_cold passed with the weak clamp on the schematic (0.35 %) and with the old clamp on the extracted core (0.20 %). Which node stops the transient start was not looked into. The core keeps the old clamp (w=4u l=1u), so the ceiling margin at ff, 70 C, 1.08 V is the 42 mV of the flat bias with the old clamp, against the 80 mV that the plan asks for; it is listed in signoff/pending.
