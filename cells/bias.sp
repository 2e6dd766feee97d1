* ------------------------------------------------------------------------------
* bias.sp  beta multiplier bias with start-up and references
* ------------------------------------------------------------------------------
.subckt bias vdd vss vcm vcmb vout_ref ir i20 vbn vbp bias_ok

* beta multiplier core
* The NMOS pair is cascoded because drain-induced threshold shift of XMcn2
* alone moved the current by 50 %/V.
XMcn1    ncore    ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit density at 1 uA
XMcn2    ndeg     ncore    rcore    vss  sg13_lv_nmos  w=8u    l=2u   ng=8   ; ratio 8 sets the resistor drop
XRcore   rcore    vss      vss           rppd          w=1u    l=395u  b=0    ; sets 1 uA
XMck1    ntop     vcasn    ncore    vss  sg13_lv_nmos  w=2u    l=1u   ng=1   ; cascode
XMck2    pcore    vcasn    ndeg     vss  sg13_lv_nmos  w=2u    l=1u   ng=1   ; copy of XMck1
XMcp1    ntop     pcore    vdd      vdd  sg13_lv_pmos  w=16u   l=8u   ng=4   ; unit density, long for low output conductance
XMcp2    pcore    pcore    vdd      vdd  sg13_lv_pmos  w=16u   l=8u   ng=4   ; copy of XMcp1

* cascode bias
XMcb     vcasn    pcore    vdd      vdd  sg13_lv_pmos  w=4u    l=8u   ng=1   ; 250 nA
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
XMon     vbn      pcore    vdd      vdd  sg13_lv_pmos  w=16u   l=8u   ng=4   ; copy of XMcp1 into the vbn diode
XMnd     vbn      vbn      vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit sink diode
XMop     vbp      ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; 1 uA out of the vbp diode
XMpd     vbp      vbp      vdd      vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; unit source diode

* reference string
XMstr    vout_ref pcore    vdd      vdd  sg13_lv_pmos  w=48u   l=8u   ng=12  ; three copies of XMcp1, 3 uA
XRstr1   vout_ref vcmraw   vss           rppd          w=1u    l=288u  b=0    ; 0.55 V to 0.35 V
XRstr2   vcmraw   vsink    vss           rppd          w=1u    l=390u  b=0    ; 0.35 V to 0.08 V
XRstr3   vsink    vss      vss           rppd          w=1u    l=115u  b=0    ; 0.08 V sink source level

* nanoamp divider
* A diode of 40 long PMOS units against stacks of the same unit gives exact
* ratios without relying on matching of unlike devices.
XMna     pdiv     ncore    vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; 1 uA into the divider
XMpdiv   pdiv     pdiv     vdd      vdd  sg13_lv_pmos  w=6u    l=10u  ng=40  ; 40 units at 25 nA

* 1 nA for the sink reference, 1/1000 of the core
XMDiv1   div1     pdiv     vdd      vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv2   div2     pdiv     div1     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv3   div3     pdiv     div2     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv4   div4     pdiv     div3     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv5   div5     pdiv     div4     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv6   div6     pdiv     div5     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv7   div7     pdiv     div6     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv8   div8     pdiv     div7     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv9   div9     pdiv     div8     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv10  div10    pdiv     div9     vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv11  div11    pdiv     div10    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv12  div12    pdiv     div11    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv13  div13    pdiv     div12    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv14  div14    pdiv     div13    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv15  div15    pdiv     div14    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv16  div16    pdiv     div15    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv17  div17    pdiv     div16    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv18  div18    pdiv     div17    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv19  div19    pdiv     div18    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv20  div20    pdiv     div19    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv21  div21    pdiv     div20    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv22  div22    pdiv     div21    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv23  div23    pdiv     div22    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv24  div24    pdiv     div23    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; stack unit
XMDiv25  nref     pdiv     div24    vdd  sg13_lv_pmos  w=0.15u l=10u  ng=1   ; 1 nA out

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
XMbyp    vpre     byp      vcm      vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  ; small, for low charge injection

* vcm precharge
* The string alone charged the 16 pF through about 130 kohm and left vcm 25 mV
* short when the bypass opened, so a follower drives the filter until bias_ok.
* Its tail is switched off with the bypass.
XMqt     qtail    vbp      qsw      vdd  sg13_lv_pmos  w=32u   l=2u   ng=8   ; eight vbp units, 8 uA slews 19 pF in under 1 us
XMqs     qsw      bias_ok  vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ; tail switch, off after bias_ok
XMq1     qd       vcmraw   qtail    vdd  sg13_lv_pmos  w=8u    l=1u   ng=2   ; string input, gate only
XMq2     vpre     vcm      qtail    vdd  sg13_lv_pmos  w=8u    l=1u   ng=2   ; feedback from the filter node
XMq3     qd       qd       vss      vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; mirror load
XMq4     vpre     qd       vss      vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; mirror output

* sink reference
* The sink sources sit at 0.08 V and a follower drives the gates, so the gates
* can go below the sources where the leakage at zero bias exceeds 100 pA.
XMref    nref     vgsink   vsink    vss  sg13_lv_nmos  w=1.5u  l=40u  ng=10  ; 10 sink units at 1 nA
XMfol    vdd      nref     vgsink   vss  sg13_lv_nmos  w=0.5u  l=1u   ng=1   ; gate follower
XMfols   vgsink   ncore    vss      vss  sg13_lv_nmos  w=0.15u l=2u   ng=1   ; follower bias
XCref    nref     vss                cap_cmim       w=8u    l=8u           ; loop compensation

* sinks
XMir     ir       vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; sink unit, 100 pA
XMi1     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi2     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi3     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi4     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi5     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi6     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi7     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi8     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi9     i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi10    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi11    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi12    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi13    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi14    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi15    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi16    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi17    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi18    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi19    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir
XMi20    i20      vgsink   vsink    vss  sg13_lv_nmos  w=0.15u l=40u  ng=1   ; copy of XMir

* vcmb buffer
XMbt     btail    pcore    vdd      vdd  sg13_lv_pmos  w=16u   l=8u   ng=4   ; 1 uA tail
XMb1     bd1      vcmb     btail    vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; feedback input
XMb2     bo1      vcm      btail    vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; vcm input
XMbl1    bd1      bd1      vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; mirror load
XMbl2    bo1      bd1      vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; mirror load
XMbo     vcmb     bo1      vss      vss  sg13_lv_nmos  w=2u    l=1u   ng=2   ; 2 uA at the mirror level
XMbp     vcmb     pcore    vdd      vdd  sg13_lv_pmos  w=32u   l=8u   ng=8   ; 2 uA source
XCbm     bo1      bm                 cap_cmim       w=18u   l=18u          ; Miller compensation
XRbm     bm       vcmb     vss           rppd          w=1u    l=40u  b=0    ; zero nulling

* current detector
* The detector repeats the core with its resistor scaled by 1/0.7, so its
* sink balances the core copy at 70 % of the nominal current.
XMdp     detect   pcore    vdd      vdd  sg13_lv_pmos  w=16u   l=8u   ng=4   ; core copy
XMdn     detect   ncore    rdet     vss  sg13_lv_nmos  w=8u    l=2u   ng=8   ; same ratio as XMcn2
XRdet    rdet     vss      vss           rppd          w=1u    l=600u  b=0    ; core resistor / 0.7

* supply detector
* vout_ref is PTAT and the source-gate voltage falls with temperature, so the
* supply threshold stays near 1.0 V.
XMvp     vdetect  vout_ref vdd      vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; unit PMOS at VDD - vout_ref
XMvn     vdetect  ncore    vss      vss  sg13_lv_nmos  w=2.5u  l=2u   ng=2   ; 2.5 uA puts the threshold near 1.0 V

* release delay
* The delay outlasts the settling of the core and of the reference string, so
* the vcm filter bypass opens only after vcm has settled.
XGok     okb      detect   vdetect  vdd  vss  sg13g2_nand2_1
XMdc     dlysrc   pcore    vdd      vdd  sg13_lv_pmos  w=0.5u  l=8u   ng=1   ; about 30 nA
XMds     delay    okb      dlysrc   vdd  sg13_lv_pmos  w=0.5u  l=0.5u ng=1   ; charge switch
XMdd     delay    okb      vss      vss  sg13_lv_nmos  w=0.5u  l=0.5u ng=1   ; fast reset
XCdly    delay    vss                cap_cmim       w=16u   l=16u          ; 0.4 pF, about 8 us to the inverter threshold
XGd1     byp      delay    vdd      vss  sg13g2_inv_1
XGd2     bias_ok  byp      vdd      vss  sg13g2_inv_1

* wire load, estimated
Cw1      vbn      vss      20f
Cw2      vbp      vss      20f
Cw3      vcm      vss      20f

.ends bias
