* ------------------------------------------------------------------------------
* peak_detector.sp  tracking peak detector with hold buffer
* ------------------------------------------------------------------------------
.subckt peak_detector vdd vss vsh peak_reset held vbn vbp

* tracking amplifier tail
XMta    tsource vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, 4 uA
XMsa    tail    pull    tsource vdd     sg13_lv_pmos  w=2u    l=0.13u ng=1 ; off in the preset, works as a cascode otherwise
XMsl    left    pull_b  tsource vdd     sg13_lv_pmos  w=2u    l=0.13u ng=1 ; half the tail to each load in the preset
XMsf    first   pull_b  tsource vdd     sg13_lv_pmos  w=2u    l=0.13u ng=1 ; copy of XMsl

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
* down, so Ch loses little to it.
XMs1    copy    gate    vdd     vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; copy of XMt
XMm1    copy    copy    vss     vss     sg13_lv_nmos  w=0.5u  l=4u  ng=1   ; long L, low Vds sensitivity
XMm2    hold    copy    sk1     vss     sg13_lv_nmos  w=2u    l=4u  ng=4   ; four copies of XMm1, so the limiter alone sets the rest current
XMk1    sk1     sink_on sk2     vss     sg13_lv_nmos  w=0.3u  l=1u  ng=1   ; stacks with XMm2 in hold, sk1 rises and the leakage falls
XMk2    sk2     vbn     vss     vss     sg13_lv_nmos  w=0.6u  l=60u ng=4   ; limiter, four units, about 50 nA

* hold release
* The copy diode alone would take microseconds to let go of its charge once the
* tracker is off, and the sink would drain Ch meanwhile. The peak-found latch
* empties it.
XMk3    copy    found   vss     vss     sg13_lv_nmos  w=0.3u  l=0.5u ng=1   ; pulls the copy node down in hold, so the mirrored sink is off

* restoring sink
* A small sink pulls Ch back onto vsh at rest, which the limited sink above
* cannot do once the tracker is off. The peak-found latch turns it off.
XMq1    hold    sink_on q1      vss     sg13_lv_nmos  w=0.3u  l=1u  ng=1   ; switch, long L for low leakage in hold
XMq2    q1      vbn     vss     vss     sg13_lv_nmos  w=0.15u l=100u ng=1  ; about 5 nA

* tracker off sense
XMs3    sense   copy    vss     vss     sg13_lv_nmos  w=0.5u  l=4u  ng=1   ; copy of XMm1, the tracker current
XMs4    sense   vbp     vdd     vdd     sg13_lv_pmos  w=0.3u  l=4u  ng=1   ; about 40 nA threshold, 80 % of the rest current, so the latch sets soon after the peak
XGs1    off     sense   vdd     vss     sg13g2_buf_1

* latch blanking
XMb7    stretch reset_b vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1   ; minimum size, charges the 37 fF blanking node at once
XMb8    stretch reset_b slow    vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1   ; minimum size, XMb9 below it sets the slow fall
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
XMi1n   reset_b peak_reset vss  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1   ; kit inverter sizes, drives gates only
XMi1p   reset_b peak_reset vdd  vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1   ; kit inverter sizes, drives gates only

* reset phases
* The clear switch holds Ch on vsh for the whole reset. For the first 0.5 us
* the amplifier is also preset to its rest state: the tail bypasses the input
* pair and feeds half its current to each mirror side, as at balance, the
* first-stage output is held on a diode copy of XM5 and the tracker gate on a
* diode copy of the tracker. The Miller capacitor thus holds its rest charge
* whatever Ch held before, and the loop takes over again for the rest of the
* reset.
XMd1    dsrc    vbp     vdd     vdd     sg13_lv_pmos  w=0.3u  l=2u  ng=1   ; about 75 nA
XMd2    dly     reset_b dsrc    vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1   ; small switch, XMd1 sets the ramp current
XMd3    dly     reset_b vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1   ; small, clears the window capacitor at release
XCd     dly     vss     cap_cmim        w=8.2u  l=8.2u                     ; 100 fF, dly2 falls about 0.5 us into the reset at tt, 0.75 us at ss_cold
XMd4    dly2    dly     vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1   ; small, trips near its threshold against the weak XMd5
XMd5    dly2    vbp     vdd     vdd     sg13_lv_pmos  w=0.15u l=4u  ng=1   ; weak pull-up, dly2 falls once dly passes the NMOS threshold
XGd5    pull_b  peak_reset dly2 vdd vss sg13g2_nand2_1
XGd6    pull    pull_b  vdd     vss     sg13g2_inv_1

* clear switch
XMr     link    peak_reset vsh  vss     sg13_lv_nmos  w=0.5u  l=2u  ng=1   ; long L, off at Vgs = -vsh for low leakage
XRr     hold    link    vss     rppd    w=0.5u  l=137u  b=0                ; 70 kohm, limits the kick into vsh to 3 uA

* amplifier preset
* Both presets are diode copies at low impedance, because the gate node settles
* only against the mismatch of XM5 and XM6. The tracker copy runs at half the
* rest current density, so the loop should leave the preset by turning the
* tracker further on. At release the gate still steps up by 0.15 to 0.2 V,
* because the first-stage output dips a few mV and the zero resistor multiplies
* that about twenty times.
XRsd    vdd     dsource vss     rppd    w=0.5u  l=2.45u b=0                ; 1.25 kohm, XRs over eighty
XMtd    preset  preset  dsource vdd     sg13_lv_pmos  w=160u  l=1u  ng=32  ; eighty copies of XMt, sinks the Miller charge fast
XMkd    preset  vbn     vss     vss     sg13_lv_nmos  w=2u    l=2u  ng=2   ; two vbn units, 25 nA for each tracker copy
XMgs    gate    pull_b  preset  vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1 ; gate preset switch, small for little charge at release
XMfp    fpreset vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, as XM6
XMfd    fpreset fpreset vss     vss     sg13_lv_nmos  w=4u    l=2u  ng=2   ; copy of XM5 at its rest current, lifts the Miller node fast
XMfs    first   pull    fpreset vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; first stage preset switch, small for little charge at release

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
Cw7     preset  vss     2f

.ends peak_detector
