# Peak detector, current mode: amplifier current lost in the mirror

The version with the follower-biased cascode on XMm and the local tail diode (see the note on cascode headroom) was not kept. It held the 4 fC pulse 9.9, 15.0 and 7.3 mV low at tt, ss_cold and ff_hot, and its rest level was 2.6 mV above vsh at ff_hot (schematic, scratch runs of the block testbench).

## Cause

The loop was too slow. The held level at tt still rose 0.1 us after the vsh peak and stopped 7.5 mV below it. A DC sweep of the sink on Ch from 20 to 220 nA moved hold by 8.5 mV, a transconductance of 24 uS from the pair input to the tracker, against 37 uS of gm in the input device. The device currents showed where the rest went. When XMn carries more current, out rises by some 30 mV, and XM4 (8/1 um at 2.2 uA, 2.3 uS of output conductance) takes a share of the output current comparable to XMn's own 4 uS. A cascode on the pair alone left the transconductance at 25 uS, so the loss was in XM4.

A first-order follower with a time constant tau, integrated over the 0.5 us pulse shape, holds a 300 mV peak 14.6 mV low at tau = 90 ns (2 pF over 24 uS) and 1.7 mV low at 30 ns. The loop needs about 70 uS from the pair input to the tracker.

## Fix

XM3 and XM4 were given cascodes, with the gate of XM3 taken from the top of its cascode, so that both work at the same drain voltage and the output impedance stays far above that of XMn. The pair got cascodes with their gates on vss, so that both pair devices keep the same drain voltage. The tail was raised to 8 uA. The cascode gate of the mirror was first shared with XMmc on the follower node, which failed at ff_hot, as the next note describes.
