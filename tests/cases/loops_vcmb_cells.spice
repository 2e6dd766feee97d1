* ------------------------------------------------------------------------------
* loops_vcmb_cells.spice  bias and shaper stubs for the vcmb loop deck
* ------------------------------------------------------------------------------
.subckt bias vdd vss vcm vcmb vout_ref ir i20 vbn vbp bias_ok
XMb1     bd1      vcmb     btail    vdd  sg13_lv_pmos  w=20u   l=2u   ng=4
XMb2     bo1      vcm      btail    vdd  sg13_lv_pmos  w=20u   l=2u   ng=4
XMbo     vcmb     bo1      vss      vss  sg13_lv_nmos  w=4u    l=1u   ng=4
XCbm     bo1      bm                 cap_cmim       w=18u   l=18u
XRbm     bm       vcmb     vss           rppd          w=1u    l=40u  b=0
.ends bias

.subckt shaper vdd vss iz vsh vcmb vbl vbn vbp
XMp1     pd1      iz       ptail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6
XMp2     po1      vcmb     ptail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6
XRb      vcmb     vref2    vss           rppd          w=0.5u  l=56u    b=0
XCref    vref2    vcmb               cap_cmim       w=81.6u l=81.6u
XMf1     fd1      fn       ftail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6
XMf2     fo1      vref2    ftail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6
.ends shaper

.subckt csa_core vdd vss in out iz vcm vout_ref ir vbnf vbpf vbp
X0       dl       in       tail     tail sg13_lv_pmos  w=6u    l=0.4u
X1       tail     vcm      dr       tail sg13_lv_pmos  w=6u    l=0.4u
.ends csa_core

.subckt peak_detector vdd vss vsh peak_reset held vbn vbp
XM2      d2       hold     tail     vdd  sg13_lv_pmos  w=3u    l=0.15u
XMb1     bleft    held     btail    btail sg13_lv_pmos w=10u   l=1u
.ends peak_detector
