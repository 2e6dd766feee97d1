* ------------------------------------------------------------------------------
* csa_core.sp  drawn core of the charge amplifier
* ------------------------------------------------------------------------------
.subckt csa_core vdd vss in out iz vcm vout_ref ir vbnf vbpf vbp

* ------------------------------------------------------------------------------
* folded-cascode amplifier
* ------------------------------------------------------------------------------

* tail
XMt      tail     vbpf     vdd      vdd   sg13_lv_pmos  w=96u   l=2u    ng=24  ; 24 vbp units, 24 uA

* input pair
* The wells stay at the tail. With the wells at vdd the gate leakage of the
* pair into the input rose by about 5 pA at tt.
XM1      dl       in       tail     tail  sg13_lv_pmos  w=48u   l=0.4u  ng=8   ; weak inversion, gm near 350 uS, Cgs close to the detector
XM2      dr       vcm      tail     tail  sg13_lv_pmos  w=48u   l=0.4u  ng=8   ; copy of XM1

* pair drain cascodes
* The folding nodes follow the output by about 3 % through the cascodes, and
* the gate-to-drain capacitance of XM1 turned that into charge at the input.
XMkl     foldl    vss      dl       dl    sg13_lv_pmos  w=24u   l=0.5u  ng=4   ; gate at vss, XM1 drain one Vsg above ground
XMkr     foldr    vss      dr       dr    sg13_lv_pmos  w=24u   l=0.5u  ng=4   ; copy of XMkl

* folding sinks
XMsl     foldl    vbnf     vss      vss   sg13_lv_nmos  w=20u   l=2u    ng=20  ; 20 vbn units, 12 uA pair plus 8 uA branch
XMsr     foldr    vbnf     vss      vss   sg13_lv_nmos  w=20u   l=2u    ng=20  ; copy of XMsl

* cascodes
XMcl     out      vcn      foldl    vss   sg13_lv_nmos  w=64u   l=2u    ng=16  ; long for output resistance, low Vgs at 8 uA
XMcr     mirror   vcn      foldr    vss   sg13_lv_nmos  w=64u   l=2u    ng=16  ; copy of XMcl
XMpl     out      vcp      topl     vdd   sg13_lv_pmos  w=64u   l=0.5u  ng=8   ; low Vsd for the 0.8 V swing
XMpr     mirror   vcp      topr     vdd   sg13_lv_pmos  w=64u   l=0.5u  ng=8   ; copy of XMpl

* output mirror
XMml     topl     mirror   vdd      vdd   sg13_lv_pmos  w=64u   l=1u    ng=8   ; low density, 0.1 V saturation
XMmr     topr     mirror   vdd      vdd   sg13_lv_pmos  w=64u   l=1u    ng=8   ; copy of XMml

* cascode bias
XMbn     vcp      vbnf     vss      vss   sg13_lv_nmos  w=1u    l=2u    ng=1   ; one vbn unit
XMbp     vcp      vcp      vdd      vdd   sg13_lv_pmos  w=1u    l=4u    ng=1   ; high density sets vcp
XMbq     vcn      vbpf     vdd      vdd   sg13_lv_pmos  w=4u    l=2u    ng=1   ; one vbp unit
XMbd     vcn      vcn      vss      vss   sg13_lv_nmos  w=1u    l=4u    ng=1   ; high density sets vcn

* ------------------------------------------------------------------------------
* feedback and reset
* ------------------------------------------------------------------------------

* The wells of XMf and the XMz copies are at out, so their whole gate
* capacitance ties vgf to out and the reset gate follows a pulse. With vgf
* held, a 4 fC pulse reset at up to 17 nA and the output slewed the large
* gate load, which left a bipolar charge on the input that iz never saw.
XCf      in       out                     cap_cmim      w=4.03u l=4.03u        ; 25 fF, 40 mV/fC
XMf      in       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; 36 um2 for 0.5 mV pair sigma, weak inversion to 1 nA

* ------------------------------------------------------------------------------
* replica bias of the reset gate
* ------------------------------------------------------------------------------

XMr      ir       vgr      vout_ref vout_ref sg13_lv_pmos w=2u  l=18u   ng=1   ; copy of XMf, well at its source like XMf
XCr      ir       vss                     cap_cmim      w=5.7u  l=5.7u         ; 50 fF, below it the gate coupling of XMr closes a positive loop

* floor on the replica gate
* At 1.08 V, vcm is still rising when the hold on ir ends. Without a floor the
* amplifier drives vgr to vss, the channel of XMr pulls ir and vout_ref down
* with it, and when vgr swings back the channel charge leaves ir above
* vout_ref, which holds the reset off for about 100 us. XMq keeps vgr within
* about a threshold of vout_ref and carries about 2 nA in regulation.
XMq      vgr      vgr      vout_ref vout_ref sg13_lv_pmos w=1u  l=0.5u  ng=1   ; about 18 times the W/L of XMr

* The amplifier has a low gain and a low output impedance, because ir is
* already an integrator at 100 pA and a second one at vgr would oscillate.
XMat     atail    vbp      vdd      vdd   sg13_lv_pmos  w=16u   l=2u    ng=4   ; four vbp units, 4 uA
XMaa     ad       ir       atail    atail sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; small gate, sub-pA leakage on the 100 pA node
XMab     vgr      vcm      atail    atail sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; copy of XMaa
XMad     ad       ad       vss      vss   sg13_lv_nmos  w=5u    l=2u    ng=5   ; mirror input
XMam     vgr      ad       vss      vss   sg13_lv_nmos  w=4u    l=2u    ng=4   ; ratio 0.8 leaves 0.4 uA in the load
XMal     vgr      vgr      vss      vss   sg13_lv_nmos  w=0.5u  l=8u    ng=1   ; balances near the tt reset gate, reaches 0.6 V at ff_hot

* reset gate feed
* About 1 Mohm into the 21 reset gates lets vgf follow out for about 2 us,
* which slows the reset of a large pulse. Both device types are used so the
* path conducts at any vgf.
XMg1     vgr      vdd      vgm      vss   sg13_lv_nmos  w=0.15u l=20u   ng=1   ; long, about 0.6 Mohm
XMg2     vgm      vdd      vgf      vss   sg13_lv_nmos  w=0.15u l=20u   ng=1   ; copy of XMg1
XMh1     vgr      vss      vgm      vdd   sg13_lv_pmos  w=0.15u l=20u   ng=1   ; conducts when vgf is high
XMh2     vgm      vss      vgf      vdd   sg13_lv_pmos  w=0.15u l=20u   ng=1   ; copy of XMh1

* ------------------------------------------------------------------------------
* pole-zero copy
* ------------------------------------------------------------------------------

XMz1    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz2    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz3    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz4    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz5    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz6    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz7    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz8    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz9    iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz10   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz11   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz12   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz13   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz14   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz15   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz16   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz17   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz18   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz19   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz20   iz       vgf      out      out   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf

XCz1    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz2    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz3    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz4    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz5    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz6    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz7    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz8    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz9    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz10   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz11   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz12   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz13   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz14   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz15   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz16   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz17   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz18   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz19   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz20   out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf

.ends csa_core
