# Discriminator: comparator edges kicked the shared vbp line

With the second stage load and the hysteresis source mirrored straight from vbp, the discriminator bench at tt showed vbp moving by 3.5 mV at each comparator edge, recovering over about 0.5 us, and spanning 16 mV over the whole run. Every block that mirrors vbp would see this as a current step of a few percent. The cause is that both devices went between triode and saturation as o2 and the hysteresis node swung, and their large gate area coupled the swing into vbp.

The second stage load now hangs on a local diode fed by one vbn unit, and the hysteresis source is steered to vss when it is not used, so it stays in saturation. In the same bench vbp then stayed within 0.6 mV. That check was made before the later change of the steering switches to NMOS and was not repeated on the final cell. The trim DAC and the hysteresis source now hang on a local diode of their own (see the note on the trim step), so only the tail and one half-unit reference device load vbp. In the discriminator bench at tt with the present cell, vbp spans 1.1 mV from 20 us to the end of the run, and the comparator edge at 366 us moves it by 0.3 mV.
