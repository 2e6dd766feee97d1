* ------------------------------------------------------------------------------
* csa_start.sp  bias filters and start phase of the charge amplifier
* ------------------------------------------------------------------------------
.subckt csa_start vdd vss in out ir vcm vout_ref vbn vbp vbnf vbpf

* local bias filters
* The shaper, discriminator and peak detector kick vbn and vbp by about 5 mV
* during a pulse. Unfiltered, the kick moved the pair and folding currents and
* put up to 0.5 fC on the input gate capacitance, which is not copied to iz.
XRfn     vbn      vbnf     vss           rppd          w=0.5u  l=985u  b=0    ; 500 kohm, 1 us with XCfn
XCfn     vbnf     vss                     cap_cmim      w=36u   l=36u          ; 2 pF
XRfp     vbp      vbpf     vss           rppd          w=0.5u  l=985u  b=0    ; 500 kohm, 1 us with XCfp
XCfp     vbpf     vdd                     cap_cmim      w=36u   l=36u          ; 2 pF

* timers
XCs1     vdd      s1                      cap_cmim      w=10u   l=10u          ; 0.15 pF
XMs1     s1       vbn      vss      vss   sg13_lv_nmos  w=0.15u l=20u   ng=1   ; about 30 nA once vbn is up
XCs2     r2       vss                     cap_cmim      w=13u   l=13u          ; 0.26 pF
XMs2     r2       vbp      vdd      vdd   sg13_lv_pmos  w=1u    l=20u   ng=1   ; about 25 nA once vbp is up
XMi1p    hold1b   s1       vdd      vdd   sg13_lv_pmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi1n    hold1b   s1       vss      vss   sg13_lv_nmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi2p    hold1    hold1b   vdd      vdd   sg13_lv_pmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi2n    hold1    hold1b   vss      vss   sg13_lv_nmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi3p    start    r2       vdd      vdd   sg13_lv_pmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi3n    start    r2       vss      vss   sg13_lv_nmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi4p    startb   start    vdd      vdd   sg13_lv_pmos  w=0.3u  l=2u    ng=1   ; slow inverter
XMi4n    startb   start    vss      vss   sg13_lv_nmos  w=0.3u  l=2u    ng=1   ; slow inverter

* replica node held at vcm
XMh      ir       hold1    vcm      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   ; small for little injected charge

* filter bypass
XMyn     vbn      start    vbnf     vss   sg13_lv_nmos  w=1u    l=0.5u  ng=1   ; shorts XRfn
XMyp     vbp      startb   vbpf     vdd   sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; shorts XRfp

* output placement
XMxg     xt2      r2       vdd      vdd   sg13_lv_pmos  w=0.15u l=10u   ng=1   ; fades as r2 rises, ahead of late
XMxt     xtail    vbp      xt2      vdd   sg13_lv_pmos  w=1u    l=10u   ng=1   ; about 50 nA, stacked for low leakage when off
XMxa     in       vout_ref xtail    vdd   sg13_lv_pmos  w=2u    l=2u    ng=1   ; reference side, small drain on the input
XMxb     xd       out      xtail    vdd   sg13_lv_pmos  w=2u    l=2u    ng=1   ; copy of XMxa
XMxd     xd       xd       vss      vss   sg13_lv_nmos  w=0.3u  l=1u    ng=1   ; mirror input, small gate
XMxm     in       xd       lateb    vss   sg13_lv_nmos  w=0.3u  l=1u    ng=1   ; mirror output, source lifted to vdd after the start

* high clamp
* At power-up the detector leakage leaves the input below vcm with the output
* at vdd and the reset off. The clamp feeds the input once the output is within
* a saturation voltage of vdd. When the start phase ends its source is cut from
* the output and pulled to vss, because at 1.08 V and 70 C its onset lies within
* reach of a 4 fC top, and no Mz copies the charge it takes.
XMu      in       vbp      us       vdd   sg13_lv_pmos  w=4u    l=1u    ng=1   ; about 2 uA with the output at vdd
XMue     us       lateb    out      vdd   sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; clamp enable
XMuz     us       lateb    vss      vss   sg13_lv_nmos  w=0.15u l=4u    ng=1   ; keeps the well leakage of us off the input, long since at 1 um the ss 1.08 V 70 C power-up stopped on its timestep

* placement shut-off
* The mirror output leaked up to 1 nA at ff_hot with its gate at vss. Once r2
* is within about 0.2 V of vdd the tail is gone, and the mirror output is cut
* at its source and the common source pulled to vss. The mirror gate is small
* and clamped at the same time, because a large one kept discharging through
* the mirror output as the tail faded and lifted out by about 15 mV.
XMl1p    late     r2       vdd      vdd   sg13_lv_pmos  w=8u    l=0.13u ng=2   ; strong, so it flips only near vdd
XMl1n    late     r2       vss      vss   sg13_lv_nmos  w=0.15u l=20u   ng=1   ; weak pull-down
XMl2p    lateb    late     vdd      vdd   sg13_lv_pmos  w=0.3u  l=2u    ng=1   ; inverter
XMl2n    lateb    late     vss      vss   sg13_lv_nmos  w=0.3u  l=2u    ng=1   ; inverter
XMxc     xd       lateb    vss      vss   sg13_lv_nmos  w=0.3u  l=1u    ng=1   ; mirror gate clamp
XMxz     xtail    lateb    vss      vss   sg13_lv_nmos  w=0.3u  l=1u    ng=1   ; common source pull-down
XMxy     xt2      lateb    vss      vss   sg13_lv_nmos  w=0.3u  l=1u    ng=1   ; tail source pull-down, so only the start leaves xt2 on leakage

.ends csa_start
