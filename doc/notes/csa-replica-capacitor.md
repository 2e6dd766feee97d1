# CSA replica node: small capacitor oscillates at ff_hot

A PMOS on ir, source at ir, drain at vss and gate on the replica amplifier's mirror node, discharges ir while the amplifier is driven to its limit and is off in regulation. With the 50 fF capacitor kept it brings ir only to within about 40 mV quickly, and the rest still falls at 100 pA (ir within 3 mV at 25 us, vgf at 93 us at tt).

With the capacitor cut to 10 fF the replica loop settles within 1 mV by 8 us at tt, but at ff_hot ir swings by about 0.3 V and iz by 100 nA for the whole 120 us run. This is the positive loop through the gate of XMr described in the note on the replica loop. A 25 fF capacitor at ff_hot did not finish within the run limit. A faster replica loop needs a smaller gate-to-drain coupling of XMr (a cascode on its drain, or a smaller replica) rather than a smaller capacitor alone.

## Smaller replica device

A start variant that holds ir at vcm until the replica amplifier is biased was run with the 10 fF capacitor. At the release at tt, ir fell to -0.14 V and then rose to 1.0 V within 0.3 us, and vgr followed. This is the same positive loop through the gate of XMr. With XMr at w=1u l=9u (the same W/L, a quarter of the gate area) and 10 fF, ir is within 3 mV by 6.4 us at tt, 5.9 us at ff_hot and 9.0 us at ss_cold, with no ringing. The faster replica loop costs recovery at tt, however. The recovery run gives 0.24 % settling with 10 fF and 0.18 % with 25 fF, against 0.15 % with the present XMr and 50 fF in the same variant.
