* ------------------------------------------------------------------------------
* csa.sp  charge amplifier with adaptive reset and pole-zero copy
* ------------------------------------------------------------------------------
.subckt csa vdd vss in out iz vcm vout_ref ir vbn vbp

* ------------------------------------------------------------------------------
* folded-cascode amplifier
* ------------------------------------------------------------------------------

* tail
XMt      tail     vbp      vdd      vdd   sg13_lv_pmos  w=96u   l=2u    ng=24  ; 24 vbp units, 24 uA

* input pair
XM1      foldl    in       tail     tail  sg13_lv_pmos  w=48u   l=0.4u  ng=8   ; weak inversion, gm near 350 uS, Cgs close to the detector
XM2      foldr    vcm      tail     tail  sg13_lv_pmos  w=48u   l=0.4u  ng=8   ; copy of XM1

* folding sinks
XMsl     foldl    vbn      vss      vss   sg13_lv_nmos  w=20u   l=2u    ng=20  ; 20 vbn units, 12 uA pair plus 8 uA branch
XMsr     foldr    vbn      vss      vss   sg13_lv_nmos  w=20u   l=2u    ng=20  ; copy of XMsl

* cascodes
XMcl     out      vcn      foldl    vss   sg13_lv_nmos  w=16u   l=0.5u  ng=4   ; low Vgs at 8 uA
XMcr     mirror   vcn      foldr    vss   sg13_lv_nmos  w=16u   l=0.5u  ng=4   ; copy of XMcl
XMpl     out      vcp      topl     vdd   sg13_lv_pmos  w=64u   l=0.5u  ng=8   ; low Vsd for the 0.8 V swing
XMpr     mirror   vcp      topr     vdd   sg13_lv_pmos  w=64u   l=0.5u  ng=8   ; copy of XMpl

* output mirror
XMml     topl     mirror   vdd      vdd   sg13_lv_pmos  w=64u   l=1u    ng=8   ; low density, 0.1 V saturation
XMmr     topr     mirror   vdd      vdd   sg13_lv_pmos  w=64u   l=1u    ng=8   ; copy of XMml

* cascode bias
XMbn     vcp      vbn      vss      vss   sg13_lv_nmos  w=1u    l=2u    ng=1   ; one vbn unit
XMbp     vcp      vcp      vdd      vdd   sg13_lv_pmos  w=1u    l=4u    ng=1   ; high density sets vcp
XMbq     vcn      vbp      vdd      vdd   sg13_lv_pmos  w=4u    l=2u    ng=1   ; one vbp unit
XMbd     vcn      vcn      vss      vss   sg13_lv_nmos  w=1u    l=4u    ng=1   ; high density sets vcn

* ------------------------------------------------------------------------------
* feedback and reset
* ------------------------------------------------------------------------------

* The reset devices sit in a well at vdd. With the well at out, each output
* step coupled onto vgf through the gate-to-well capacitance and the replica
* loop ran away.
XCf      in       out                     cap_cmim      w=4.03u l=4.03u        ; 25 fF, 40 mV/fC
XMf      in       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; 36 um2 for 0.5 mV pair sigma, weak inversion to 1 nA

* start-up clamp
* At power-up vcm overshoots and the input is left above it with the output
* low, where only the 100 pA leakage would bring it back.
XMk      in       in       out      vss   sg13_lv_nmos  w=0.15u l=20u   ng=1   ; long, sub-pA when the output rests above the input

* ------------------------------------------------------------------------------
* replica bias of the reset gate
* ------------------------------------------------------------------------------

XMr      ir       vgf      vout_ref vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XCr      ir       vss                     cap_cmim      w=5.7u  l=5.7u         ; 50 fF, below it the gate coupling of XMr closes a positive loop

* The amplifier has a gain near 4 and a low output impedance, because ir is
* already an integrator at 100 pA and a second one at vgf would oscillate.
* It holds ir within a few tens of mV of vcm, which is enough since the
* replica current moves by less than 1 % per 0.1 V of drain voltage.
XMat     atail    vbp      vdd      vdd   sg13_lv_pmos  w=16u   l=2u    ng=4   ; four vbp units, 4 uA
XMaa     ad       ir       atail    atail sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; small gate, sub-pA leakage on the 100 pA node
XMab     vgf      vcm      atail    atail sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; copy of XMaa
XMad     ad       ad       vss      vss   sg13_lv_nmos  w=5u    l=2u    ng=5   ; mirror input
XMam     vgf      ad       vss      vss   sg13_lv_nmos  w=4u    l=2u    ng=4   ; ratio 0.8 leaves 0.4 uA in the load
XMal     vgf      vgf      vss      vss   sg13_lv_nmos  w=1u    l=2u    ng=1   ; 0.4 uA load diode sets the gain and the vgf level

* ------------------------------------------------------------------------------
* pole-zero copy
* ------------------------------------------------------------------------------

XMz1     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz2     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz3     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz4     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz5     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz6     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz7     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz8     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz9     iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz10    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz11    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz12    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz13    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz14    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz15    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz16    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz17    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz18    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz19    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf
XMz20    iz       vgf      out      vdd   sg13_lv_pmos  w=2u    l=18u   ng=1   ; copy of XMf

XCz1     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz2     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz3     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz4     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz5     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz6     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz7     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz8     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz9     out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz10    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz11    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz12    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz13    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz14    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz15    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz16    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz17    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz18    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz19    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf
XCz20    out      iz                      cap_cmim      w=4.03u l=4.03u        ; copy of XCf

* wire load, estimated
Cwin     in       vss      5f
Cwout    out      vss      10f
Cwgf     vgf      vss      10f
Cwir     ir       vss      2f
Cwiz     iz       vss      10f
Cwfl     foldl    vss      3f
Cwfr     foldr    vss      3f

.ends csa
