# Peak detector: copy node droop in hold

The rest sink takes the smaller of four times a copy of the tracker current and a limiter of about 50 nA. In the block bench at tt the held level fell by 5 to 9 mV over the 2 us after each peak, although the tracker itself carried under 0.1 nA. A current probe on every branch of the hold node showed the sink drawing 4.6 nA, decaying only slowly.

The cause is the diode XMm1 of the copy mirror. Once the tracker is off, its gate node can only discharge through its own subthreshold current, so the mirror keeps sinking for microseconds and Ch drains meanwhile.

The peak-found latch now empties the copy node through XMk3, which took the held errors at tt from -7 to -12 mV to -2.6 to -7.6 mV. A series switch XMk1, opened by the latch, was added later so that XMm2 leaks less. The remaining hold droop is covered in the leakage note.
