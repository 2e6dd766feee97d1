* ------------------------------------------------------------------------------
* csa.sp  charge amplifier with adaptive reset and pole-zero copy
* ------------------------------------------------------------------------------
.include csa_core.sp
.include csa_start.sp
.subckt csa vdd vss in out iz vcm vout_ref ir vbn vbp

Xcore   vdd vss in out iz vcm vout_ref ir vbnf vbpf vbp                csa_core
Xstart  vdd vss in out ir vcm vout_ref vbn vbp vbnf vbpf               csa_start

.ends csa
