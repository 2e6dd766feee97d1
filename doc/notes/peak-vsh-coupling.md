# Peak detector: vsh coupling into hold

With found set and the tracker off, hold fell by 5 mV over the 2 us after a 4 fC peak in the block testbench at tt. A deck that stepped vsh down by 0.25 V in hold moved hold by 7.7 mV, while the leakage currents into hold summed to tens of picoamperes at that point.

In hold XM1 carries the whole tail, so the tail node and the source of XM2 follow vsh. XM2 was 20/1 um with its well tied to its source, and its gate-to-well capacitance, about 30 fF, coupled that swing into Ch. With the wells of the pair on vdd the step gave 3.1 mV; a 2/0.5 um pair with its wells on vdd gave 0.34 mV for the same 0.25 V. The pair is now 2/0.5 um with its wells on vdd, which costs some Vsg from body effect, and the degeneration keeps gm1 where the loop needs it. The droop over 2 us after the 4 fC peak is 0.18 mV at tt (scratch runs, schematic).
