# Layout: coupling on the input and replica nodes

The first routed core passed DRC and LVS, but the recovery bench on its extracted netlist (`signoff run signoff/csa.toml`, capacitance only) gave the results below, against 0.49 % at tt on the schematic without wire loads (`signoff sim signoff/csa.toml recovery --corner tt --schematic`).

| Corner | Peak (mV) | settle_pct |
|---|---|---|
| tt | 151.4 | 15.03 |
| ss_cold | 142.9 | 2.27 |
| ff_hot | 155.5 | 5.37 |

Every net ran on a Metal4 track from its spine at the left edge to its last device, and the tracks of one channel were 0.8 um apart. The in track ran beside vgf for about 250 um (27 fF), and vgf follows out through the gate capacitance of the twenty-one reset devices, so the feedback capacitance roughly doubled and the peak halved. The ir track ran beside vgr over the whole Mf row (62 fF), which is larger than Cr.

The replica Mr and the feedback device Mf now sit at the left end of their row, and the replica amplifier, the clamp Mu and the reset gate feed at the left end of theirs, so the in, ir and vgr tracks are short. Every other track of a channel is a vdd or vss shield, and the spines of in, ir and vgr sit between supply or bias spines. The extraction then gives 3.2 fF from in to out, 0.4 fF from in to vgf and 2.0 fF from ir to vgr. The rest of the in node (63 fF in all) and of ir (35 fF) is to the supplies.
