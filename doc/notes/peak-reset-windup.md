# Peak detector: amplifier windup in the reset

In hold the input pair of the tracking amplifier is fully steered, the first-stage output sits near ground and the Miller capacitor is charged to nearly the supply. The reset must bring that node back to the rest point, about 0.3 V higher, before the loop can turn the tracker on again. The first stage charges the 1.5 pF Miller capacitor only with gm1 times the error, and the clear switch clamps the error to the ramped sink current times 70 kohm.

With a 0.5 uA ramped sink (35 mV across the switch) the tracker gate stayed at the supply until 0.5 us into the reset after a 300 mV peak, and the reset ended with the tracker off and Ch 7 mV below vsh. With 1.5 uA the amplifier unwound within 0.4 us but wound back when the sink ramped off, and the empty-reset level ended 2.8 mV above vsh. With 1 uA the empty reset was within 0.3 mV at tt, but the 75 mV pulse after 300 mV was still held 4.1 to 4.6 mV low.

The ramped sink was replaced by a preset of the amplifier for the first 0.5 us of the reset. The tail bypasses the input pair and feeds half its current to each side of the mirror, the first-stage output is switched to a diode copy of XM5 at its rest current, and the tracker gate to a diode copy of the tracker. The presets need low-impedance copies (XM5 at 4 uA, eighty tracker copies at 2 uA), because the Miller charge of about 1 pC must move within the phase. At tt the 75 mV pulse after 300 mV is now held 2.1 mV low. The release of the preset is covered in its own note.
