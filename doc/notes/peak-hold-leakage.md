# Peak detector: hold droop from sink leakage

After the copy node fix, Ch still drooped by 0.4 to 0.8 mV per microsecond at tt in hold (target 0.3 mV over 2 us at ff_hot). The largest share was XMm2 at zero gate voltage, about 0.23 nA at tt, then the ramped sink (since removed) and the restoring switch XMq1 at 0.04 to 0.07 nA each. The low-voltage NMOS threshold near 0.2 V leaves these devices only a few times nVt below threshold at zero gate voltage.

A series switch XMk1 that opens in hold stacks with XMm2 and removed about a third of the droop. In the present cell Ch still falls by 0.5 to 0.7 mV per microsecond at tt and ss_cold and by 3.3 to 3.9 mV per microsecond at ff_hot, so this target is open. Every NMOS that touches the hold node needs a negative gate-source voltage in hold, either from a raised source node or from a stack whose middle node floats up, and the hold node should carry as few of them as possible.
