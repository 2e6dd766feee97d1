# CSA charge into the shaper: bipolar error after a pulse

## Finding

In the recovery run at tt (front end with the bias block and the shaper loads, one 4 fC charge), the first cut gave a shaper peak of 342 mV, an undershoot of 8.1 % and 1.5 % off the baseline at 3 us. The same shaper fed with an ideal 20 x 4 fC current gave 301 mV, 0.12 % and 0.12 %.

Ammeters on one copy pair showed that the copy itself is exact. XMz1 carries XMf's current and XCz1 carries XCf's charge within 0.3 % at every instant. The error was in the charge that reached the feedback network from the input node. At 0.5 us after the charge, XCf and XMf together had taken 5.0 fC from the input, and 3.8 fC at 1.5 us, while the detector had delivered 4.0 fC. The difference sat on the input node and mostly on the gate of XM1, whose charge changes with its source, drain and bulk voltages.

## Causes

Three mechanisms were separated by changing one at a time.

| Mechanism | Effect before the fix |
|---|---|
| The reset gate was held by the replica amplifier, so a 4 fC pulse reset at up to 17 nA and the output fell 0.5 V/us. The output then drove the gate capacitance of the 21 reset devices and the pair needed a few mV of input difference, which left up to 1 fC on the input. | 28 % excess charge into iz at 0.5 us |
| The shaper, discriminator and peak detector kick vbn and vbp by 5 to 6 mV around the shaper peak. The pair and folding currents follow, and the tail and folding nodes move the XM1 gate charge. | 0.5 fC at the input, 4 % undershoot |
| The folding nodes follow the output by about 3 % through the NMOS cascodes, and the gate-to-drain capacitance of XM1 (about 25 fF) copies that onto the input as an uncopied feedback capacitance. | 1 % tail at 3 us |

The reset gate coupling, the mismatch between the Cz units and Cf and the drain voltage of the XMz copies were checked and are not the cause.

## Fix

The wells of XMf and the XMz copies are now at out and their gates are fed from the amplifier output (vgr) through about 1 Mohm, so vgf follows a pulse and the reset of a 4 fC charge takes a few microseconds instead of 0.5 us. XMr keeps its own gate on vgr with its well at vout_ref. The cascodes XMkl and XMkr hold the XM1 drains, the NMOS cascodes are 2 um long, and vbn and vbp are filtered inside the block (500 kohm and 2 pF).

| Recovery run | Peak (mV) | Undershoot (%) | Off baseline at 3 us (%) |
|---|---|---|---|
| first cut, tt | 342.2 | 8.06 | 1.51 |
| this cut, tt | 291.7 | 0.33 | 0.12 |
| this cut, ff_hot | 321.4 | 0.05 | 0.18 |

The tt peak is 3 % below the ideal-current reference. About 2 % of the charge is still on the input at the shaper peak, because the amplifier supplies the current that lets vgf relax towards vgr and that needs an input difference of a few tenths of a mV.
