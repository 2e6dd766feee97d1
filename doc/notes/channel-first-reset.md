# Channel: held level after power-up

In the channel bench at tt (schematic), the peak detector follows the start-up transient of the front end during the supply ramp, and held sits near 1.05 V until the first peak reset. When that first reset was also the empty reset of the bench, held ended 10 mV below the vsh rest, and the 0.25 fC charge then read 31 mV against 18.75 mV. Clearing from 0.9 V above vsh leaves the tracking loop outside the range that its reset preset is made for.

The level after power-up lies outside the 4 fC range that peak_reset is specified for, so the channel and linearity benches now give one reset after power-up, as a system would, before the empty reset that they measure. With it the empty reset ends 0.67 mV from the vsh rest. The held level after power-up and the need for that first reset go into the datasheet.
