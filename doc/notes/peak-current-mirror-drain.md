# Peak detector, current mode: mirror drain voltages

This was the first cut of the current-mode cell, not kept. The amplifier was a PMOS pair of 1/0.25 um on a 4 uA tail of vbp units with a plain NMOS mirror of 1/1 um, the NMOS diode XMn and its copy XMm were 1/1 um, Ib and Ib + dI came from PMOS devices of 0.5/2.5 um and 0.15/10 um, and the tracker and its diode were 1/0.5 um.

The block testbench gave the figures below (mV, schematic, scratch runs, held minus vsh for the rest and referred to the level before the pulse for the 4 fC error).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rest | +11.6 | +8.5 | +20.5 |
| 4 fC | -11.6 | -20.7 | -11.0 |

## Cause

The operating point with a 20 nA sink on Ch showed XMm carrying 0.162 uA against 0.102 uA in XMn. XMm had its drain at the gate node (0.78 V) and XMn at its own gate (0.21 V), and the kit's NMOS in weak inversion carries more at the higher drain voltage: a copy of a 0.13 uA diode (0.5/1 um, diode at 0.25 V) carried 1.29 times the diode current with its drain at 0.6 V, and a copy at L = 8 um still 1.07 times. The 60 nA surplus is far above dI, so the tracker stayed on until the amplifier had swung the other way, which put the rest level 8 to 20 mV above vsh. The amplifier mirror showed the same effect, since XM4 worked at 0.21 V and XM3 at 0.36 V, which gave about 5 mV of systematic offset.

## Fix

XMm was given a cascode whose gate came from a replica (a copy of XMn under a copy of the cascode, fed with Ib), so that the drain of XMm rests at the level of out. XM3 and XM4 were sized to the current density of XMn (8/1 um, two fingers, against 0.5/1 um), so that left and out rest at the same voltage. The rest level came within 3.1 mV at every corner; the next note covers what that version missed.
