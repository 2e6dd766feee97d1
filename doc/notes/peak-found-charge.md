# Peak detector: charge at the found transition

With the rebuilt loop, the block testbench at tt held every pulse 2 to 4 mV low. The held level reached the vsh peak within about 1 mV and then dropped by 2.3 mV at the moment found rose.

The step is the channel charge of the sink switch XMa, whose gate falls by the full supply when found rises, and which was 0.5/1 um. XMa is now 0.3/0.5 um, and a dummy of half its width with source and drain on hold and its gate on found returns the rest. With the 12.5 nA trip window of that step, the errors at tt went from -3.7 to -2.0 mV to -1.3 to -0.1 mV (scratch runs of the block testbench, schematic).
