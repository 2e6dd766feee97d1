* ------------------------------------------------------------------------------
* peak_detector.sp  tracking peak detector with hold buffer
* ------------------------------------------------------------------------------
.subckt peak_detector vdd vss vsh peak_reset held vbn vbp

* tracking amplifier tail
XMta    tail    vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, 4 uA

* tracking amplifier input pair
XM1     left    vsh     tail    tail    sg13_lv_pmos  w=10u   l=1u  ng=2   ; weak inversion, low Vsg for 0.5 V input at ss
XM2     first   hold    tail    tail    sg13_lv_pmos  w=10u   l=1u  ng=2   ; copy of XM1

* tracking amplifier mirror
XM3     left    left    vss     vss     sg13_lv_nmos  w=2u    l=2u  ng=1   ; long L for mirror matching
XM4     first   left    vss     vss     sg13_lv_nmos  w=2u    l=2u  ng=1   ; copy of XM3

* tracking amplifier second stage
XM5     gate    first   vss     vss     sg13_lv_nmos  w=4u    l=2u  ng=2   ; twice XM3 at twice the current, no systematic offset
XM6     gate    vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, pulls the tracker gate to vdd

* loop compensation
XRz     gate    zero    vss     rppd    w=0.5u  l=470u  b=0                ; 240 kohm, third pole above the 1.3 uA crossover
XCc     zero    first   cap_cmim        w=32u   l=32u                      ; 1.5 pF Miller, zero near the 100 nA crossover

* tracker
XRs     vdd     source  vss     rppd    w=0.5u  l=196u  b=0                ; 100 kohm degeneration caps gm at high current
XMt     hold    gate    source  vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; small gate for a high parasitic pole, 1.6 uA at full slope

* hold capacitor
XCh     hold    vss     cap_cmim        w=25.8u l=25.8u                    ; 1 pF

* rest sink
* The tracker is never cut off while it waits for a pulse. It rests at the
* current of the limiter XMk2, so a pulse meets the loop in its linear range.
* The sink is four times the tracker current in series with that limiter, so it
* takes the smaller of the two. At rest the limiter sets it and the loop keeps
* its full gain. After the peak the tracker turns off and the sink follows it
* down at once, so Ch loses well under 1 fC to it, and in hold only leakage
* drains Ch.
XMs1    copy    gate    vdd     vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; copy of XMt
XMm1    copy    copy    vss     vss     sg13_lv_nmos  w=0.5u  l=4u  ng=1   ; long L, low Vds sensitivity
XMm2    hold    copy    sk1     vss     sg13_lv_nmos  w=2u    l=4u  ng=4   ; four copies of XMm1, so the limiter alone sets the rest current
XMk2    sk1     vbn     vss     vss     sg13_lv_nmos  w=0.6u  l=60u ng=4   ; limiter, four units, about 50 nA

* restoring sink
* A small sink pulls Ch back onto vsh at rest, which the limited sink above
* cannot do once the tracker is off. The peak-found latch turns it off when
* the tracker turns off after a peak, so Ch loses under 1 fC to it.
XMq1    hold    sink_on q1      vss     sg13_lv_nmos  w=0.3u  l=1u  ng=1   ; switch, long L for low leakage in hold
XMq2    q1      vbn     vss     vss     sg13_lv_nmos  w=0.15u l=100u ng=1  ; about 5 nA

* tracker off sense
XMs3    sense   copy    vss     vss     sg13_lv_nmos  w=0.5u  l=4u  ng=1   ; copy of XMm1, the tracker current
XMs4    sense   vbp     vdd     vdd     sg13_lv_pmos  w=0.15u l=4u  ng=1   ; about 20 nA threshold
XGs1    off     sense   vdd     vss     sg13g2_buf_1

* latch blanking
XMb7    stretch reset_b vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMb8    stretch reset_b slow    vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMb9    slow    vbn     vss     vss     sg13_lv_nmos  w=0.15u l=12u ng=1   ; about 15 nA, 0.4 us fall on XCbl
XCbl    stretch vss     cap_cmim        w=5u    l=5u                       ; 37 fF
XGbl    blank   stretch vdd     vss     sg13g2_buf_1

* peak-found latch
* The latch is held clear for about 0.4 us after the reset, while the loop
* settles at its rest current.
XGl1    found   blank   found_b vdd vss sg13g2_nor2_1
XGl2    found_b off     found   vdd vss sg13g2_nor2_1
XGl3    sink_on found   vdd     vss     sg13g2_inv_1

* reset drive
XMi1n   reset_b peak_reset vss  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1
XMi1p   reset_b peak_reset vdd  vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1
XMi2n   clear   reset_b starve  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1
XMi2s   starve  vbn     vss     vss     sg13_lv_nmos  w=1u    l=2u  ng=1   ; one vbn unit, 1 uA slows the switch turn-off
XMi2p   clear   reset_b vdd     vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1
XCe     clear   vss     cap_cmim        w=5u    l=5u                       ; 37 fF, 50 ns fall with the 1 uA pull-down

* reset phases
* The clear switch holds Ch on vsh for the whole reset. For the first 0.65 us a
* ramped sink also draws on Ch, so the loop turns the tracker on from its hold
* state, and the sink then ramps off while the switch still clamps any
* overshoot. The reset thus ends with the tracker at its rest current and the
* switch carrying almost nothing, and its release moves nothing.
XMd1    dsrc    vbp     vdd     vdd     sg13_lv_pmos  w=0.3u  l=2u  ng=1   ; about 75 nA
XMd2    dly     reset_b dsrc    vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMd3    dly     reset_b vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XCd     dly     vss     cap_cmim        w=9.6u  l=9.6u                     ; 140 fF, dly2 falls about 0.65 us into the reset
XMd4    dly2    dly     vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMd5    dly2    vbp     vdd     vdd     sg13_lv_pmos  w=0.15u l=4u  ng=1   ; weak pull-up, dly2 falls once dly passes the NMOS threshold
XGd5    pull_b  clear   dly2    vdd vss sg13g2_nand2_1

* clear switch
XMr     link    clear   vsh     vss     sg13_lv_nmos  w=0.5u  l=2u  ng=1   ; long L, off at Vgs = -vsh for low leakage
XRr     hold    link    vss     rppd    w=0.5u  l=137u  b=0                ; 70 kohm, limits the kick into vsh to 3 uA

* ramped sink
XMrb1   nreset  vbp     vdd     vdd     sg13_lv_pmos  w=4u    l=2u  ng=1   ; one vbp unit, local 1 uA
XMrb2   nreset  nreset  vss     vss     sg13_lv_nmos  w=1u    l=2u  ng=1   ; local copy of the vbn diode
XGd6    pull    pull_b  vdd     vss     sg13g2_inv_1
XMrs1   rpre    pull    nreset  vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMrs2   rpre    pull_b  vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XRrg    rpre    rgate   vss     rppd    w=0.5u  l=470u  b=0                ; 240 kohm
XCrg    rgate   vss     cap_cmim        w=20u   l=20u                      ; 0.6 pF, 0.14 us with XRrg, so the loop follows the sink both ways
XMc2    hold    rgate   vss     vss     sg13_lv_nmos  w=0.5u  l=2u  ng=1   ; 0.5 uA, 35 mV across the clear switch turns the tracker on fast

* buffer tail
XMba    btail   vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, 4 uA

* buffer input pair
XMb1    bleft   held    btail   btail   sg13_lv_pmos  w=10u   l=1u  ng=2   ; same as XM1
XMb2    bright  hold    btail   btail   sg13_lv_pmos  w=10u   l=1u  ng=2   ; copy of XMb1

* buffer mirror
XMb3    bleft   bleft   vss     vss     sg13_lv_nmos  w=1u    l=1u  ng=1   ; density matched to XMb5
XMb4    bright  bleft   vss     vss     sg13_lv_nmos  w=1u    l=1u  ng=1   ; copy of XMb3

* buffer output stage
XMb5    held    bright  vss     vss     sg13_lv_nmos  w=15u   l=1u  ng=3   ; 30 uA, gm for the 5 pF pole
XMb6    held    vbp     vdd     vdd     sg13_lv_pmos  w=120u  l=2u  ng=30  ; thirty vbp units, 30 uA

* buffer compensation
XRzb    bright  bzero   vss     rppd    w=0.5u  l=20u   b=0                ; 5 kohm, zero into the left half plane
XCcb    bzero   held    cap_cmim        w=32u   l=32u                      ; 1.5 pF Miller

* wire load, estimated
Cw1     gate    vss     2f
Cw2     hold    vss     2f
Cw3     bright  vss     2f
Cw4     held    vss     2f
Cw5     copy    vss     2f
Cw6     sense   vss     2f

.ends peak_detector
