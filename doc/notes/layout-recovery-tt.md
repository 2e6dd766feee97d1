# Layout: recovery at tt on the extracted core

With the coupling of the input and replica nodes removed (see the note on that coupling), `signoff run signoff/csa.toml` on the extracted core, capacitance only, printed the recovery figures below. The schematic without wire loads gave 0.49 % at tt in `signoff sim signoff/csa.toml recovery --corner tt --schematic`.

| Corner | Peak (mV) | settle_pct | undershoot_pct |
|---|---|---|---|
| tt | 277.2 | 1.16 | 0.07 |
| ss_cold | 254.3 | 0.80 | 0.25 |
| ff_hot | 304.9 | 0.63 | 0 |

The row (at most 1 %) is missed at tt and is not fixed. The baseline 3 us after the pulse is 3.2 mV above its rest, so the pole-zero copy hands the shaper too little fast charge. The extraction adds 3.2 fF from in to out and 0.4 fF from in to vgf beside the 25 fF of Cf, and 35.6 fF from iz to out and 4.4 fF from iz to vgf beside the 500 fF of the Cz units. Since vgf follows out, the capacitor ratio seen by a pulse is about 540 fF / 28.6 fF = 18.9, against the current ratio of 20 set by Mz and Mf. The peak at tt is 6 % below the schematic's 293.6 mV for the same reason.

The likely fixes, none of them tried, are a smaller parasitic from the Cf top plate to out (its TopMetal2 exit crosses one Cz unit and one dummy unit, and its TopMetal1 plate faces four out plates at 2.25 um) or a Cz side that carries 20 times the Cf side's parasitic.
