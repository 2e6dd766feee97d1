* ------------------------------------------------------------------------------
* bias.sp  beta multiplier bias with start-up and references
* ------------------------------------------------------------------------------
.subckt bias vdd vss vcm vcmb vout_ref ir i20 vbn vbp bias_ok

* beta multiplier core
* The NMOS pair is cascoded because drain-induced threshold shift of XMcn2
* alone moved the current by 50 %/V. The PMOS mirrors on pcore are 4 um long.
* At 8 um their gate capacitance, about 12 pF, left the core settling from its
* start-up overshoot with a 1.2 us time constant.
XMcn1    ncore    ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit density at 1 uA
XMcn2    ndeg     ncore    rcore    vss  sg13_lv_nmos  w=8u    l=2u   ng=8   ; ratio 8 sets the resistor drop
XRcore   rcore    vss      vss           rppd          w=1u    l=395u  b=0    ; sets 1 uA
XMck1    ntop     vcasn    ncore    vss  sg13_lv_nmos  w=2u    l=1u   ng=1   ; cascode
XMck2    pcore    vcasn    ndeg     vss  sg13_lv_nmos  w=2u    l=1u   ng=1   ; copy of XMck1
XMcp1    ntop     pcore    vdd      vdd  sg13_lv_pmos  w=8u    l=4u   ng=4   ; unit density, 4 um for a fast core
XMcp2    pcore    pcore    vdd      vdd  sg13_lv_pmos  w=8u    l=4u   ng=4   ; copy of XMcp1

* cascode bias
XMcb     vcasn    pcore    vdd      vdd  sg13_lv_pmos  w=2u    l=4u   ng=1   ; 250 nA
XMcd1    vcasn    vcasn    ncb      vss  sg13_lv_nmos  w=0.25u l=2u   ng=1   ; unit density
XMcd2    ncb      ncb      vss      vss  sg13_lv_nmos  w=0.25u l=2u   ng=1   ; unit density

* start-up
* The pull-up is a stack of long devices carrying a few nA, so the kick is
* released well below 1 % of the core current.
XMsu     pcore    kick     vss      vss  sg13_lv_nmos  w=0.5u  l=0.5u ng=1   ; kick strength
XMsk     kick     ncore    vss      vss  sg13_lv_nmos  w=2u    l=2u   ng=2   ; 2 uA release sink
XMsp1    kick     vss      sp1      vdd  sg13_lv_pmos  w=0.15u l=20u  ng=1   ; weak pull-up
XMsp2    sp1      vss      sp2      vdd  sg13_lv_pmos  w=0.15u l=20u  ng=1   ; weak pull-up
XMsp3    sp2      vss      sp3      vdd  sg13_lv_pmos  w=0.15u l=20u  ng=1   ; weak pull-up
XMsp4    sp3      vss      sp4      vdd  sg13_lv_pmos  w=0.15u l=20u  ng=1   ; weak pull-up
XMsp5    sp4      vss      vdd      vdd  sg13_lv_pmos  w=0.15u l=20u  ng=1   ; weak pull-up
XCsu     vdd      kick               cap_cmim       w=5u    l=5u           ; holds kick high on a fast ramp

* unit gate voltages
XMon     vbn      pcore    vdd      vdd  sg13_lv_pmos  w=8u    l=4u   ng=4   ; copy of XMcp1 into the vbn diode
XMnd     vbn      vbn      vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit sink diode
XMop     vbp      ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; 1 uA out of the vbp diode
XMpd     vbp      vbp      vdd      vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; unit source diode

* reference string
XMstr    vout_ref pcore    vdd      vdd  sg13_lv_pmos  w=24u   l=4u   ng=12  ; three copies of XMcp1, 3 uA
XRstr1a  vout_ref vtap     vss           rppd          w=1u    l=144u  b=0    ; 0.55 V to 0.45 V
XRstr1b  vtap     vcmraw   vss           rppd          w=1u    l=144u  b=0    ; 0.45 V to 0.35 V
XRstr2   vcmraw   vsink    vss           rppd          w=1u    l=390u  b=0    ; 0.35 V to 0.08 V
XRstr3   vsink    vss      vss           rppd          w=1u    l=115u  b=0    ; 0.08 V sink source level

* pseudo-resistor bias
XMna1    pdiv     ncore    na1      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack of four units, 0.25 uA
XMna2    na1      ncore    na2      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMna3    na2      ncore    na3      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMna4    na3      ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMpdiv   pdiv     pdiv     vdd      vdd  sg13_lv_pmos  w=1.5u  l=10u  ng=10  ; 10 units at 25 nA

* vcm filter
* The pseudo-resistor is ten replicas of a diode at 25 nA in series, about
* 10 Mohm. Its noise is shunted by the capacitor above 1 kHz. It is kept that
* low because gate leakage of the vcm loads (about 0.3 pA/um2) flows through
* it. The bypass shorts it until bias_ok rises.
XMrps    vrgate   pdiv     vdd      vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; one divider unit, 25 nA
XMrpd    vrgate   vrgate   vcmraw   vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; replica diode
XMrp1    vcmraw   vrgate   rp1      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp2    rp1      vrgate   rp2      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp3    rp2      vrgate   rp3      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp4    rp3      vrgate   rp4      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp5    rp4      vrgate   rp5      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp6    rp5      vrgate   rp6      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp7    rp6      vrgate   rp7      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp8    rp7      vrgate   rp8      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp9    rp8      vrgate   rp9      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XMrp10   rp9      vrgate   vcm      vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; pseudo-resistor unit
XCfilt   vcm      vss                cap_cmim       w=103u  l=103u         ; 16 pF sets the noise floor
XMbyp    vpre     byp      vcm      vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   ; small, for low charge injection

* vcm precharge
* The string alone charged the 16 pF through about 130 kohm and left vcm 25 mV
* short when the bypass opened, so a follower drives the filter until bias_ok.
* The follower stays on after the release, with its feedback from its own
* output, so nothing switches at bias_ok and the open bypass sees no voltage.
* Switching its tail off there kicked vbp and the string and upset the sinks
* for 0.5 us.
XMqt     qtail    vbp      vdd      vdd  sg13_lv_pmos  w=16u   l=2u   ng=4   ; four vbp units, 4 uA slews 19 pF in about 1.7 us
XMq1     qd       vcmraw   qtail    vdd  sg13_lv_pmos  w=8u    l=1u   ng=2   ; string input, gate only
XMq2     vpre     vpre     qtail    vdd  sg13_lv_pmos  w=8u    l=1u   ng=2   ; unity-gain feedback
XMq3     qd       qd       vss      vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; mirror load
XMq4     vpre     qd       vss      vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; mirror output

* sink reference current
* The Vgs of a unit NMOS across an rppd resistor rises at ss_cold and falls at
* ff_hot, against the PTAT core current. With about a fifth of the reference
* taken from the core, Ir stays within 3 % over the corners, where the core
* alone spread it from 75 to 143 pA.
XMvb     vtdrain  pcore    vdd      vdd  sg13_lv_pmos  w=2u    l=4u   ng=1   ; 250 nA
XMvt     vtdrain  vtsrc    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit NMOS, its Vgs is the reference
XMvf     vtout    vtdrain  vtsrc    vss  sg13_lv_nmos  w=4u    l=1u   ng=2   ; follower onto the resistor
XRvt     vtsrc    vss      vss           rppd          w=0.5u  l=550u  b=0    ; Vgs / R, 0.8 uA
XCvt     vtdrain  vss                cap_cmim       w=8u    l=8u           ; loop compensation
XMvx1    vtout    ncore    vx1      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; core share, 0.2 uA
XMvx2    vx1      ncore    vx2      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMvx3    vx2      ncore    vx3      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMvx4    vx3      ncore    vx4      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMvx5    vx4      ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; stack unit
XMvd     vtout    vtout    vdd      vdd  sg13_lv_pmos  w=20u   l=4u   ng=20  ; 20 units at 50 nA
XMvs1    vs1      vtout    vdd      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; stack unit
XMvs2    vs2      vtout    vs1      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; stack unit
XMvs3    vs3      vtout    vs2      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; stack unit
XMvs4    vs4      vtout    vs3      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; stack unit
XMvs5    nref     vtout    vs4      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; 10 nA out

* sink reference
* The reference runs at 10 nA into 100 sink units, so nref slews and settles
* within about 3 us. The follower's Vgs keeps XMref saturated at ff_hot, where
* the gates sit 70 mV below the sources.
XMref    nref     vgsink   vsink    vss  sg13_lv_nmos  w=15u   l=10u  ng=100 ; 100 sink units at 100 pA
XMfol    vdd      nref     vgsink   vss  sg13_lv_nmos  w=0.15u l=2u   ng=1   ; gate follower, its Vgs keeps XMref saturated
XMfols   vgsink   ncore    vss      vss  sg13_lv_nmos  w=1u    l=4u   ng=1   ; follower bias, 0.5 uA
XCref    nref     vss                cap_cmim       w=4u    l=4u           ; loop compensation

* sinks
XMir     ir       vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=10u  ng=1   ; sink unit, 100 pA
XMi20    i20      vgsink   vsink    vss  sg13_lv_nmos  w=3u    l=10u  ng=20  ; 20 sink units

* vcmb buffer
* The long mirror loads put a pole near 8 MHz on bd1, and vcmb carries the
* gates of both shaper input pairs, about 0.75 pF. The zero-nulling resistor
* is about twice 1/gm of XMbo, so its zero sits in the left half-plane near
* the crossing and takes back the phase of both poles.
XMbt     btail    pcore    vdd      vdd  sg13_lv_pmos  w=32u   l=4u   ng=16  ; 4 uA tail, for the noise of vcmb
XMb1     bd1      vcmb     btail    vdd  sg13_lv_pmos  w=20u   l=2u   ng=4   ; feedback input, 40 um2 against flicker noise
XMb2     bo1      vcm      btail    vdd  sg13_lv_pmos  w=20u   l=2u   ng=4   ; vcm input, copy of XMb1
XMbl1    bd1      bd1      vss      vss  sg13_lv_nmos  w=4u    l=8u   ng=2   ; mirror load, long for low gm and flicker noise
XMbl2    bo1      bd1      vss      vss  sg13_lv_nmos  w=4u    l=8u   ng=2   ; copy of XMbl1
XMbo     vcmb     bo1      vss      vss  sg13_lv_nmos  w=4u    l=1u   ng=4   ; 4 uA with margin for the divider current
XMbp     vcmb     pcore    vdd      vdd  sg13_lv_pmos  w=32u   l=4u   ng=16  ; 4 uA source
XCbm     bo1      bm                 cap_cmim       w=25u   l=25u          ; 0.94 pF Miller, crossing 5 to 7 MHz
XRbm     bm       vcmb     vss           rppd          w=1u    l=160u b=0    ; 41 kohm, zero in the left half-plane

* current detector
* The detector repeats the core with its resistor scaled by 1/0.7, so its
* sink balances the core copy at 70 % of the nominal current.
XMdp     detect   pcore    vdd      vdd  sg13_lv_pmos  w=8u    l=4u   ng=4   ; core copy
XMdn     detect   ncore    rdet     vss  sg13_lv_nmos  w=8u    l=2u   ng=8   ; same ratio as XMcn2
XRdet    rdet     vss      vss           rppd          w=1u    l=600u  b=0    ; core resistor / 0.7

* supply detector
* The PMOS gate sits on the string tap halfway between vout_ref and vcmraw. The
* tap's PTAT rise across the corners cancels most of the fall of the PMOS
* source-gate voltage, and the threshold stays between 0.94 and 1.01 V. On
* vout_ref it reached 1.14 V at ff, 70 C and never released at 1.08 V.
XMvp     vdetect  vtap     vdd      vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; unit PMOS at VDD - vtap
XMvn     vdetect  ncore    vss      vss  sg13_lv_nmos  w=2.5u  l=2u   ng=2   ; 2.5 uA puts the threshold near 1.0 V

* release delay
* The delay outlasts the settling of every output, so the vcm filter bypass
* opens only after vcm has settled. Its current is a copy of the core current.
* The sink reference divider spread the delay 2.7 times over the crossings.
XGok     okb      detect   vdetect  vdd  vss  sg13g2_nand2_1
XMdc     dlysrc   pcore    vdd      vdd  sg13_lv_pmos  w=0.5u  l=5u   ng=1   ; core copy at 1/20, 50 nA
XMds     delay    okb      dlysrc   vdd  sg13_lv_pmos  w=0.5u  l=0.5u ng=1   ; charge switch
XMdd     delay    okb      vss      vss  sg13_lv_nmos  w=0.5u  l=0.5u ng=1   ; fast reset
XCdly    delay    vss                cap_cmim       w=20u   l=20u          ; 0.6 pF, about 7 us to the inverter threshold
XGd1     byp      delay    vdd      vss  sg13g2_inv_1
XGd2     bias_ok  byp      vdd      vss  sg13g2_inv_1

* wire load, estimated
Cw1      vbn      vss      20f
Cw2      vbp      vss      20f
Cw3      vcm      vss      20f
Cw4      vgsink   vss      10f
Cw5      nref     vss      3f

.ends bias
