# Peak detector, current mode: bias of the mirror cascodes

Two versions with cascodes on the amplifier mirror (see the note on the amplifier current lost in the mirror) were not kept.

## Cascode gate on the follower node

The mirror cascodes XM3c and XM4c first shared the follower node casc with XMmc. At ff_hot the Vsg of the follower is small and the Vgs of the cascodes at 6 uA large, so the sources of the cascodes sat at 12 mV, XM3 and XM4 worked in deep triode, and XM4 carried 11 % less than XM3. The DC point with a 20 nA sink on Ch then put hold 14 mV above vsh at ff_hot, against -0.2 and -0.5 mV at tt and ss_cold (schematic, scratch runs).

The cascode gate cb was given its own replica: a sixteenth of the tail (XMrb) through copies of XM3c and XM3 at a quarter of their current density. The sources of the cascodes then sat 0.1 V under left at every corner (0.16 V at tt, 0.22 V at ss_cold, 0.09 V at ff_hot).

## Rest offset at ff_hot and large pulses at ss_cold

With that replica and cascodes of 4/0.5 um, the block testbench gave the figures below (mV, schematic, scratch runs).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| 4 fC | -1.88 | -3.05 | -2.12 | 3 |
| rest | +0.21 | -0.17 | +1.70 | 1 |
| droop | 0.21 | 0.27 | 0.17 | 0.3 |

Two rows missed. At ff_hot XM3 and XM4 still worked with 89 mV across them, near triode, and left sat 37 mV above out. The cascodes, with their drains at those two levels, placed y3 and y4 3.6 mV apart, which the triode devices turned into 0.1 uA of mirror error and a rest offset of 1.7 mV. At ss_cold the loop crossed over near 3.5 MHz, too slow for the 4 fC peak.

The fix was a narrower NMOS diode (0.2/1.5 um), which lifts out to the level of left at every corner, a tail of 12 uA and a pair of 3/0.15 um (1.4 fF of gate on Ch, 0.07 %), and smaller devices on the gate and out nodes (tracker and its diode 1/0.25 um, Ib sources 0.5/2 um, follower 1/0.5 um, pair cascodes 2/0.5 um, mirror cascodes 2.75/0.5 um with the replica at a third of their density). The gate node fell from about 10 to 5.5 fF, the margin at 20 nA rose from 52 to 64 deg at tt, and the cell in the tree meets every row; see the note on the current-mode design.
