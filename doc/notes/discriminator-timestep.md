# Discriminator bench: 'timestep too small' at comparator edges

The first cut stopped with 'timestep too small' at a comparator edge at ff_hot and in seeds 2, 3 and 8 at tt, even with reltol relaxed to 1e-3 in the bench. The bench now runs with the header's reltol of 1e-4 and no override. With the present cell it runs through at tt, ss_cold and ff_hot and in 19 of the 20 mismatch seeds at tt. Seed 7 still stalls, at 133.6 us on the release edge of the code 16 calibration window, so the stall is not closed.

The node named in the message (xbias.ncore) says nothing about the place. The convergence test stops at the first node that fails, and the bias core is the first node after the supplies. In a saved run the last accepted step before a stall was 3.4 ns long, taken while the first output inverter was switching, and every retry down to 2.5e-20 s then failed. Newton therefore fails even as the step goes to zero, which happens when the retries start from an iterate that has already diverged.

One cause was found in the cell and removed. The hysteresis steering had two switches in series, and while cal was high their middle node floated each time comp fell (see the note on the floating hysteresis node). After that fix, the trim reference and wire loads on en, en_b, rsum and rdrv were added, and n1 went from 1 fF to 2 fF.

The remaining stall is sensitive to details that do not change the circuit. With an intermediate version that stalled at tt, a 1 fF capacitor on almost any node that moves at the edge let the run through, and so did feeding vbn and vbp to the cell through ideal unity-gain buffers. A single run that passes after a small change therefore proves little, and only the full sweep below counts. In seed 7, `.option cshunt=1e-18` (1e-3 fF on every node) or `.option rshunt=1e15` lets the run through, while 1e-18 F on the eight rppd thermal nodes does not. This points to a node that has neither capacitance nor conductance of its own, most likely inside the device models (the PSP instances carry internal nodes such as noi with no charge). The node has not been found.

| Run (reltol 1e-4, present cell) | Result | CPU |
|---|---|---|
| tt | runs through | 35 s |
| ss_cold | runs through | 40 s |
| ff_hot | runs through | 38 s |
| seeds 1 to 6 and 8 to 20, tt | run through | 33 to 40 s each |
| seed 7, tt | stalls at 133.6 us | |

The trim and channel benches use the same cell under the same setting, so a stall in about one sample of twenty should be expected there until the node is found.
