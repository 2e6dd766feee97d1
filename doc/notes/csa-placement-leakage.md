# CSA start placement: leakage into the input after the start

After the placement stage had faded, the power-up run at ff_hot settled with the output at 0.76 V and 20 nA into iz, against 0.65 V and 1.07 nA in the csa bench. Ammeters on the input branches showed 0.74 to 1.0 nA flowing into the NMOS mirror output (w=0.5u l=8u) with its gate at 2 mV and its source at vss. The lv NMOS at ff_hot has a unit gate voltage of only 0.28 V at 1 uA, so a device at zero gate drive leaks a good fraction of a nanoampere, and Mf had to carry it. A series NMOS switch to vss did not help, because it leaks as much. The tail device with its gate on the timer node also leaked 50 pA into the input through the reference-side PMOS.

The mirror output now has its source on lateb, which is at vss during the start and at vdd after it, so the off device sees a negative gate drive from the input side. The tail is a stack of the timer device and a vbp unit, and the common source is pulled to vss after the start. The power-up runs then settle to the rest values of the csa bench at all three corners (iz 1.73, 1.06 and 1.92 nA at tt, ff_hot and ss_cold). About 15 pA still reaches the input through the reference-side PMOS at ff_hot.
