# Layout: coupling on the input and replica nodes

The first routed core passed DRC and LVS, but the recovery bench on its extracted netlist (`signoff run signoff/csa.toml`, capacitance only) gave the results below, against 0.49 % at tt on the schematic without wire loads (`signoff sim signoff/csa.toml recovery --corner tt --schematic`).

| Corner | Peak (mV) | settle_pct |
|---|---|---|
| tt | 151.4 | 15.03 |
| ss_cold | 142.9 | 2.27 |
| ff_hot | 155.5 | 5.37 |

Every net ran on a Metal4 track from its spine at the left edge to its last device, and the tracks of one channel were 0.8 um apart. The in track ran beside vgf for about 250 um (27 fF), and vgf follows out through the gate capacitance of the twenty-one reset devices, so the feedback capacitance roughly doubled and the peak halved. The ir track ran beside vgr over the whole Mf row (62 fF), which is larger than Cr.

The replica Mr and the feedback device Mf now sit at the left end of their row, and the replica amplifier, the clamp Mu and the reset gate feed at the left end of theirs, so the in, ir and vgr tracks are short. Every other track of a channel is a vdd or vss shield, and the spines of in, ir and vgr sit between supply or bias spines. The extraction then gives 3.2 fF from in to out, 0.4 fF from in to vgf and 2.0 fF from ir to vgr. The rest of the in node (63 fF in all) and of ir (35 fF) is to the supplies.

## Wiring on the input node

The 63 fF on in, against an estimate of 5 fF, adds to the series noise of the charge amplifier. Most of it was the sidewall coupling of the in tracks to the vdd and vss shields 0.5 um away on either side. The shields beside an in track are now 1.3 um away, and the in spine has its neighbours 3.7 um away. The extraction (`signoff extract signoff/csa.toml`, capacitance only) then gives 44.5 fF on in, of which 22 fF is to vss, 9 fF to vdd, 5.1 fF to tail and 2.9 fF to dl. Wider spacing of the shields gave no further gain, since the rest is the tracks' coupling to the substrate, the spine crossing every channel and the gate wiring of the input pair. A shorter path needs the capacitor array placed beside the input pair, which was not tried.
