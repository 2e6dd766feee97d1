# Layout: pole-zero ratio of the extracted core

The pole-zero copy cancels the CSA's tail while the capacitor ratio that a pulse sees equals the current ratio of 20 set by Mz and Mf. Every capacitance from in to out or vgf adds to Cf (vgf follows out through the gate capacitance of the twenty-one reset devices), and every capacitance from iz to out or vgf adds to the 500 fF of the Cz units. The ratio therefore holds only when the wiring beside Cf is the same share of 25 fF as the wiring beside the Cz units is of 500 fF.

## 1 Miss on the first routed core

With the coupling of the input and replica nodes removed (see the note on that coupling), `signoff run signoff/csa.toml` on the extracted core, capacitance only, printed the recovery figures below. The schematic without wire loads gave 0.49 % at tt in `signoff sim signoff/csa.toml recovery --corner tt --schematic`.

| Corner | Peak (mV) | settle_pct | undershoot_pct |
|---|---|---|---|
| tt | 277.2 | 1.16 | 0.07 |
| ss_cold | 254.3 | 0.80 | 0.25 |
| ff_hot | 304.9 | 0.63 | 0 |

The extraction gave 3.6 fF beside Cf (14.3 %) and 40.0 fF beside the Cz units (8.0 %), a ratio of 540 / 28.6 = 18.9. The TopMetal2 exit of the Cf top plate crossed one Cz unit and one dummy unit, and the Cf top plate faced four out plates at 2.25 um. Inside the array the Cz side had only the narrow plate links and the edge of the ring.

## 2 Fix

Three changes were made to the array, with the device sizes and the schematic unchanged.

- The column gap to the right of Cf is 10 um. The in exit runs on TopMetal2 from the Cf plate into that gap and up out of the array, so it crosses no out plate. The plate links that crossed the gap above Cf were removed.
- Every link between two Cz plates, out on TopMetal1 over iz on Metal5, is as wide as the top plate (3.78 um). The unit gap then sets the out to iz coupling of each Cz unit.
- The unit gap was raised from 2 um to 7 um, which also moves the out plates away from the Cf top plate.

The table below gives the extracted parasitics beside each side and the resulting ratio (500 + Cz side) / (25 + Cf side) for the gaps that were tried, all with the new exit and full-width links (`signoff extract signoff/csa.toml`, capacitance only).

| Unit gap (um) | Cf side (fF) | Cz side (fF) | Ratio |
|---|---|---|---|
| 3 | 2.61 | 42.6 | 19.65 |
| 4 | 2.47 | 45.8 | 19.87 |
| 5 | 2.40 | 49.6 | 20.06 |
| 6 | 2.36 | 53.5 | 20.23 |
| 7 | 2.34 | 57.6 | 20.39 |

With the 7 um gap and the wider spacing of the in spine (see the note on coupling on the input and replica nodes), the Cf side is 2.06 fF from in to out and 0.36 fF from in to vgf, and the Cz side is 53.1 fF from iz to out and 4.5 fF from iz to vgf, a ratio of 20.34. A single isolated unit has 0.28 fF from its top plate to its bottom plate in Magic's extraction, so most of each side is wiring. An intermediate layout with a ratio of 19.58 gave 0.75 % at tt. Between 18.9 and 20.4 the tt figure falls by about 0.6 % for each unit of ratio, and the schematic residue has the same sign as that of a low ratio, so the gap was set above 20.

## 3 Result

The recovery figures below come from `signoff run signoff/csa.toml -j 2` on the extracted core (capacitance only), which also passed drc, lvs, pex and the planted layout fault.

| Corner | Peak (mV) | settle_pct | undershoot_pct |
|---|---|---|---|
| tt | 297.7 | 0.25 | 0.20 |
| ss_cold | 270.7 | 0.14 | 0.30 |
| ff_hot | 330.0 | 0.10 | 0.10 |

The row (at most 1 %) is met at every corner. The ratio is set by the extracted wiring, so a change of the routing near in or iz must be followed by a new extraction and recovery run.
