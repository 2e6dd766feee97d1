* ------------------------------------------------------------------------------
* discriminator.sp  trimmed comparator with reference mux
* ------------------------------------------------------------------------------
.subckt discriminator vdd vss vsh vth vbl cal trim4 trim3 trim2 trim1 trim0 comp vbn vbp

* control inverters
XMcn     cal_b    cal      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; minimum inverter, drives gates only
XMcp     cal_b    cal      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; twice XMcn for a balanced trip
XMt4n    trim4_b  trim4    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMcn
XMt4p    trim4_b  trim4    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMcp
XMt3n    trim3_b  trim3    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMcn
XMt3p    trim3_b  trim3    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMcp
XMt2n    trim2_b  trim2    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMcn
XMt2p    trim2_b  trim2    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMcp
XMt1n    trim1_b  trim1    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMcn
XMt1p    trim1_b  trim1    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMcp
XMt0n    trim0_b  trim0    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMcn
XMt0p    trim0_b  trim0    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMcp

* reference mux
XMrtn    ref      cal_b    vth      vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   ; carries no DC, size only for settling
XMrtp    ref      cal      vth      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; same as XMrtn, completes the gate
XMrbn    ref      cal      vbl      vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   ; copy of XMrtn
XMrbp    ref      cal_b    vbl      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; copy of XMrtp

* first stage tail
XMtail   tail     vbp      vdd      vdd  sg13_lv_pmos  w=32u   l=2u   ng=8   ; eight vbp units, 8 uA

* input pair
XM1      d1       vsh      tail     tail sg13_lv_pmos  w=20u   l=1u   ng=4   ; low Vgs for headroom, 0.5 mV Vt sigma
XM2      o1       ref      tail     tail sg13_lv_pmos  w=20u   l=1u   ng=4   ; copy of XM1

* load mirror
XM3      d1       d1       vss      vss  sg13_lv_nmos  w=8u    l=2u   ng=2   ; weak inversion, low Vgs leaves the pair in saturation
XM4      o1       d1       vss      vss  sg13_lv_nmos  w=8u    l=2u   ng=2   ; copy of XM3

* second stage bias
* The second stage load swings in and out of triode with o2, so it hangs on a
* local diode to keep its gate kick off the shared vbp line.
XMlb     vbpl     vbn      vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; one vbn unit, 1 uA
XMld     vbpl     vbpl     vdd      vdd  sg13_lv_pmos  w=4u    l=2u   ng=1   ; unit diode, local copy of vbp

* second stage
XM5      o2       o1       vss      vss  sg13_lv_nmos  w=6.4u  l=2u   ng=2   ; density of XM3 at 4 uA
XM6      o2       vbpl     vdd      vdd  sg13_lv_pmos  w=16u   l=2u   ng=4   ; four units, 4 uA

* output inverters
XMi1n    n1       o2       vss      vss  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   ; long L limits crossover current near the trip
XMi1p    n1       o2       vdd      vdd  sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; long L limits crossover current near the trip
XMi2n    comp_n   n1       vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; minimum inverter, squares the edge
XMi2p    comp_n   n1       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; twice XMi2n
XMi3n    comp     comp_n   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; drives one kit buffer input
XMi3p    comp     comp_n   vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; twice XMi3n

* trim reference
* The DAC unit is a mix of a local Vgs/R current and a share of the PTAT bias.
* The PTAT bias alone moved the LSB from 1.79 mV at ss_cold to 2.57 mV at
* ff_hot, because the pair's gm/Id falls with temperature. The DAC gates hang
* on the local diode rsum, so the trim sources never load vbp.
XMrb     rdrv     vbp      vdd      vdd  sg13_lv_pmos  w=2u    l=2u   ng=1   ; half a vbp unit, 0.5 uA
XMrs     rdrv     rtop     vss      vss  sg13_lv_nmos  w=1u    l=2u   ng=1   ; unit NMOS, its Vgs is the reference
XMrf     rsum     rdrv     rtop     vss  sg13_lv_nmos  w=2u    l=1u   ng=1   ; follower onto the resistor
XRref    rtop     vss      vss           rppd          w=0.5u  l=1000u b=0    ; Vgs / R, 0.56 uA
XCref    rdrv     vss                cap_cmim       w=5u    l=5u           ; loop compensation
XMrp     rsum     vbn      vss      vss  sg13_lv_nmos  w=0.4u  l=2u   ng=1   ; PTAT share, 0.44 uA, sets the corner balance
XMrd     rsum     rsum     vdd      vdd  sg13_lv_pmos  w=12u   l=4u   ng=12  ; 12 DAC units, 83 nA each

* trim DAC sources
XMd4     s4       rsum     vdd      vdd  sg13_lv_pmos  w=16u   l=4u   ng=16  ; 16 units
XMd3     s3       rsum     vdd      vdd  sg13_lv_pmos  w=8u    l=4u   ng=8   ; 8 units
XMd2     s2       rsum     vdd      vdd  sg13_lv_pmos  w=4u    l=4u   ng=4   ; 4 units
XMd1     s1       rsum     vdd      vdd  sg13_lv_pmos  w=2u    l=4u   ng=2   ; 2 units
XMd0     s0       rsum     vdd      vdd  sg13_lv_pmos  w=1u    l=4u   ng=1   ; unit, 1 mV at the input in either branch

* trim DAC steering
* A set bit steers its source into d1 and raises the trip level, a clear bit
* into o1. Every unit is always in one branch, so the trip point moves by two
* units a code and code 15.5 is the balance point.
XMs4a    s4       trim4    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; NMOS, full gate drive at 0.3 V
XMs4b    s4       trim4_b  o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs3a    s3       trim3    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs3b    s3       trim3_b  o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs2a    s2       trim2    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs2b    s2       trim2_b  o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs1a    s1       trim1    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs1b    s1       trim1_b  o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs0a    s0       trim0    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a
XMs0b    s0       trim0_b  o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a

* search centring
* The search ends on the highest code at which comp still reads high, so the
* baseline lies up to one LSB above that code's trip level. A half unit sits in
* o1 while calibrating and in d1 in operation, which moves the trip level up
* by half an LSB once the search is done and centres the residue.
XMdh     sh2      rsum     vdd      vdd  sg13_lv_pmos  w=1u    l=8u   ng=1   ; half unit, twice the length of XMd0
XMsha    sh2      cal_b    d1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a, in operation
XMshb    sh2      cal      o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMs4a, while calibrating

* release hysteresis
* The source feeds o1 only while comp is high and cal is low, which lowers the
* release level and leaves the rising trip point alone. Otherwise it is dumped
* into a diode near the o1 level, so it stays in saturation and shares no
* charge with o1 when it is switched over. Each path is a single switch driven
* by a complementary pair, so no node between switches is left without a DC
* path while cal is high.
XMh      sh       rsum     vdd      vdd  sg13_lv_pmos  w=3u    l=4u   ng=3   ; three DAC units, 3.5 mV on release
XMen     en       cal_b    comp     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; pass gate, comp to en while cal is low
XMep     en       cal      comp     vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; completes the pass gate
XMeg     en       cal      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; holds en low while cal is high
XMebn    en_b     en       vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; minimum inverter
XMebp    en_b     en       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   ; twice XMebn
XMhs     sh       en       o1       vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; switch, carries 0.25 uA
XMhd     sh       en_b     hdump    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; copy of XMhs
XMhdd    hdump    hdump    vss      vss  sg13_lv_nmos  w=0.3u  l=2u   ng=1   ; near the load density of XM3, holds sh near o1

* wire load, estimated
Cw1      vsh      vss      5f
Cw2      ref      vss      5f
Cw3      o1       vss      3f
Cw4      o2       vss      2f
Cw5      comp     vss      3f
Cw6      vbp      vss      10f
Cw7      vbpl     vss      2f
Cw8      n1       vss      2f
Cw9      comp_n   vss      2f
Cw10     sh       vss      1f
Cw11     d1       vss      3f
Cw12     en       vss      2f
Cw13     en_b     vss      1f
Cw14     rsum     vss      5f
Cw16     sh2      vss      1f
Cw15     rdrv     vss      2f

.ends discriminator
