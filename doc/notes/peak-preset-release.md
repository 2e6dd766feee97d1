# Peak detector: step at the release of the preset

When the preset of the tracking amplifier ends, the first-stage output dips by 5 to 35 mV and the tracker gate steps up by 0.15 to 0.2 V, because the zero resistor gives about twenty times gain from the first stage to the gate at high frequency. The tracker is then off, and with Ch held on vsh by the clear switch the amplifier sees almost no error, so the gate comes back down only at about 0.1 V/us. Smaller preset switches did not change the step, so it comes from the tail switching over, not from their charge.

Opening the clear switch at the end of the preset instead left Ch 5 to 6 mV above vsh, and with the min() sink the loop then stays at cut-off. A 35 kohm switch resistor settled Ch faster but did not remove the step. The restoring sink (about 5 nA until the peak-found latch) was put back, so Ch drifts below vsh after the reset and the loop turns the tracker on again before the pulse.

At ss_cold the preset phase lasts about 0.75 us and the gate is still 50 mV above the preset when it ends. The pulses from 75 mV up are then held 8 to 12 mV low, mostly from charge lost between the peak and the latch, and this corner is open. Raising the tracker-off threshold from 20 to 30 nA set the latch sooner and brought every pulse at tt within 3 mV, but at ff_hot the empty-reset level then ends 6 mV above vsh, so the threshold and the rest current need to come from one reference. A release that hands the tail back to the pair gradually, or a rest sink that stays constant until a fast peak-found decision, are the next steps.
