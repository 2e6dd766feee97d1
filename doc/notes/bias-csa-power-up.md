# CSA power-up at ff_hot with the flat bias

The bias block of this note is the flat bias, which is not adopted (see the note on it); the tree keeps the PTAT bias.

With the flat vout_ref and vcm, the CSA power-up bench at ff_hot (tb/csa_startup.sp, schematic, private configuration) ends at 60 us with the output at 0.75 V instead of 0.54 V, and t_out_us reads 57.6. At ff_hot_low it reads 57.0 us. The same bench with the old clamp and the flat bias reads 57.3 us, and with the old bias and the weak clamp 28.1 us, so the flat bias causes it. It is not fixed.

## Cause

When the start phase releases the replica node (hold1 falls near 3.3 us), the output is still falling fast, from 0.99 V to 0.44 V in 0.35 us, and drags vgf with it through the wells of XMf and the Mz copies. vgr follows, and its fall couples ir down through the gate of XMr. The replica amplifier then sees ir below vcm and drives vgr to 0.03 V, XMr turns fully on, and ir charges to the momentary vout_ref. As ir passes vcm the amplifier swings vgr to 0.87 V, which kicks ir to 0.76 V through the same gate capacitance, above vout_ref (0.57 V). XMr is then off, and ir returns only at the 118 pA of the sink, which takes several hundred microseconds. With the old bias at ff_hot the output stopped near 0.68 V at the release, vgr moved only from 0.38 to 0.55 V and the loop did not rail.

## Attempts

| Change (weak clamp unless stated) | ff_hot t_out_us | tt t_out_us |
|---|---|---|
| none (XCr 50 fF) | 57.6 | 13.8 |
| 5 pF on vout_ref, old clamp | 57.4 | not run |
| XCr 75 fF | 56.9 | 24.5 |
| XCr 100 fF | 18.7 | 30.0 |
| XCr 150 fF | 47.7 | not run |

A larger XCr reduces the kick, but 100 fF slows the output's final settling at tt and ss_cold (30.0 and 29.3 us), and 75 fF and 150 fF fail at ff_hot, so the loop sits on a narrow edge. A robust fix belongs in the start phase of the CSA, for example a limit on the swing of vgr, or a release of the replica hold only after the output has reached vout_ref. Until then the CSA power-up row is worse at ff_hot with this bias.
