# Trim bench: shaper input ramped during calibration

The trim bench at tt (schematic, `signoff sim signoff/lunex.toml trim --corner tt --samples 0`) first printed that comp never rose during the trimmed ramp. The ramp current into the shaper input was a PWL that ran from 0 at 11.2 us to 4.8 nA at 27 us, so the shaper output climbed by about 15 mV through the whole search, and the untrimmed baseline was read while the first ramp was already under way. The search then nulled a moving baseline and the trimmed ramp stopped short of the threshold.

The PWL now holds the current at zero up to 0.1 us before each ramp, and the schedule starts 10 us later so that the bias and the shaper have settled before the untrimmed ramp. The same run then printed an untrimmed error of -0.99 mV and a trimmed error of -1.70 mV at the nominal corner without mismatch.

The trimmed error lies between 0 and one LSB below the threshold, because the search keeps the highest code at which comp still reads high and the half-LSB offset of the DAC applies in calibration and in operation alike. Centring it needs the half LSB in operation only.

The discriminator now carries a half unit that sits in o1 while calibrating and in d1 in operation. Its bench at tt shows the operating trip level 1.02 mV above the calibrating one at the same code (the mux_mv figure now holds this half LSB), and the trim bench at tt without mismatch printed a trimmed error of -1.23 mV and an untrimmed error of -0.48 mV, both at code 16. The 0.75 mV between the two ramps at the same code is not explained yet.
