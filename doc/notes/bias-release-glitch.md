# Bias: outputs disturbed when bias_ok rises

Once the sinks and the core were fast, the startup bench at tt still failed, because the outputs moved after bias_ok rose at 7.87 us. The precharge follower's tail switch opened at bias_ok. The tail source (eight vbp units) lost its source voltage and pulled vbp down 55 mV through its gate capacitance, which doubled the unit PMOS current for about 50 ns. The collapsing tail node also pulled vcmraw 13 mV down through the input device, so vout_ref fell 10 mV and Ir swung between 64 and 91 pA. Ir took about 0.5 us to return within 1 %, so the bench printed the outputs as settled 0.3 us after bias_ok.

The tail switch is removed. The follower now runs at 4 uA (four vbp units) and stays on, with its feedback taken from its own output vpre instead of vcm. While the bypass is closed vpre and vcm are the same node at DC, so precharge works as before. After the release the follower holds vpre at vcm, so nothing switches and the open bypass has no voltage across it. The cost is 4 uA of standing current. vcm now settles 3.1 us (tt) and 4.0 us (ss_cold) after the ramp, which makes it the slowest output of the block.
