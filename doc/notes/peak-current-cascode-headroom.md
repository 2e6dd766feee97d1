# Peak detector, current mode: cascode headroom at full slope

The version with the replica-biased cascode on XMm (see the note on the mirror drain voltages) was not kept. Its block testbench gave a rest level of -1.8, -3.1 and -0.4 mV at tt, ss_cold and ff_hot, but held the 4 fC pulse 16.6, 23.2 and 16.5 mV low (schematic, scratch runs).

## Cause

The replica put the cascode gate at 0.52 V at tt, the Vgs of XMn plus that of the cascode at Ib. With more current, the drain of XMm fell towards ground and the cascode, 0.5/0.5 um, ran out of gate drive near 1.7 uA. The rising edge of the 4 fC pulse needs about 2.1 uA on 2 pF. Hold therefore fell up to 88 mV behind vsh (at 18.32 us in the testbench at tt), and the loop then had too little time to catch up before vsh fell to meet it. The tail, four vbp units, also had only about 0.08 V left at ss_cold with vsh at 0.45 V, since the vbp units need more than that to stay saturated.

## Fix

The cascode gate was taken from a PMOS follower of out (XMf, biased by 0.1 uA from vbp), so it rises with the current through XMn and XMm keeps its drain near out at every current. The tail was taken from a wide local diode fed by one vbn unit (XMtd), which saturates at about 0.1 V. The 4 fC error then fell to -9.9, -15.0 and -7.3 mV and the rest level was +1.0, -0.1 and +2.6 mV, which the next note covers.
