* ------------------------------------------------------------------------------
* peak_detector.sp  tracking peak detector with hold buffer
* ------------------------------------------------------------------------------
.subckt peak_detector vdd vss vsh peak_reset held vbn vbp

* tracking amplifier tail
XMta    tsource vbp     vdd     vdd     sg13_lv_pmos  w=64u   l=2u  ng=16  ; sixteen vbp units, 16 uA for gm1, which sets the overshoot at the peak
XMsa    tail    vss     tsource vdd     sg13_lv_pmos  w=4u    l=0.13u ng=1 ; always on

* tracking amplifier input pair
XM1     left    ref     tail    tail    sg13_lv_pmos  w=8u    l=0.5u ng=2  ; small gate area, the channel charge of XM2 leaves Ch as it turns off
XM2     first   hold    tail    tail    sg13_lv_pmos  w=8u    l=0.5u ng=2  ; copy of XM1

* tracking amplifier mirror
XM3     left    left    vss     vss     sg13_lv_nmos  w=4u    l=2u  ng=2   ; long L for mirror matching
XM4     first   left    vss     vss     sg13_lv_nmos  w=4u    l=2u  ng=2   ; copy of XM3

* tracking amplifier second stage
XM5     gate    first   vss     vss     sg13_lv_nmos  w=1.8u  l=2u  ng=1   ; half of XM3 at half its current, less 10 % for the low Vds of XM6
XM6     gate    vbp     vdd     vdd     sg13_lv_pmos  w=16u   l=2u  ng=4   ; four vbp units, pulls the tracker gate to vdd

* loop compensation
XRz     gate    zero    vss     rppd    w=0.5u  l=470u  b=0                ; 240 kohm, third pole above the 1.3 uA crossover
XCc     zero    first   cap_cmim        w=32u   l=32u                      ; 1.5 pF Miller, zero near the 100 nA crossover

* tracker
XRs     vdd     source  vss     rppd    w=0.5u  l=196u  b=0                ; 100 kohm degeneration caps gm at high current
XMt     trk     gate    source  vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; small gate for a high parasitic pole, 1.6 uA at full slope

* hold capacitor
XCh     hold    vss     cap_cmim        w=25.8u l=25.8u                    ; 1 pF

* tracker output switch
* In hold the tracker drain is parked on held, so the switch has no voltage
* across it and the tracker leaks into the buffer instead of into Ch. The
* guard closes one gate delay after the switch opens.
XMts    hold    sink_on trk     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; small for little charge when found rises, Vgs at most -0.15 V in hold
XMgt    trk     guard   held    vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; guard, holds trk at held in hold

* found step compensation
* The switches, and XM2 as the first stage is pulled down, take about 2 fC
* from Ch when found rises. The channel of this device, formed as guard
* rises, returns about half of it. It is kept small because its gate
* leakage at ff_hot adds to the droop.
XMkc    hold    guard   hold    vss     sg13_lv_nmos  w=0.4u  l=0.25u ng=1 ; source and drain both on Ch

* rest sink
* The tracker is never cut off while it waits for a pulse. It rests at the
* current of XMrs, and the sink is opened once the tracker current has fallen
* below half of it. The sink side is then parked on held like the tracker
* drain.
XMsk    hold    sink_on sink    vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; as XMts
XMgs    sink    guard   held    vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; guard, as XMgt
XMrs    sink    vbn     vss     vss     sg13_lv_nmos  w=1u    l=140u ng=1  ; vbn unit at seventy times L, 30 nA at tt

* tracker off sense
* A copy of the tracker current, four times mirrored, is set against twice a
* copy of the rest current, so the threshold is half the rest current at every
* corner.
XRsc    vdd     csource vss     rppd    w=0.5u  l=196u  b=0                ; copy of XRs
XMs1    copy    gate    csource vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; copy of XMt
XMm1    copy    copy    vss     vss     sg13_lv_nmos  w=0.3u  l=0.3u ng=1  ; small diode, fast at the rest current
XMs3    sense   copy    vss     vss     sg13_lv_nmos  w=1.2u  l=0.3u ng=4  ; four copies of XMm1
XMrr    pref    vbn     vss     vss     sg13_lv_nmos  w=1u    l=140u ng=1  ; copy of XMrs
XMpd    pref    pref    vdd     vdd     sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; diode for the threshold mirror
XMpt    sense   pref    vdd     vdd     sg13_lv_pmos  w=3u    l=0.5u ng=3   ; two copies of XMpd, twice the rest current
XMo1    off_b   sense   vss     vss     sg13_lv_nmos  w=0.6u  l=0.13u ng=1 ; strong against XMo2, trips near its threshold
XMo2    off_b   vbp     vdd     vdd     sg13_lv_pmos  w=0.5u  l=4u  ng=1   ; about 60 nA load

* latch blanking
XMb7    stretch reset_b vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMb8    stretch reset_b slow    vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMb9    slow    vbn     vss     vss     sg13_lv_nmos  w=0.15u l=12u ng=1   ; about 15 nA, 0.4 us fall on XCbl
XCbl    stretch vss     cap_cmim        w=5u    l=5u                       ; 37 fF
XGbl    blank   stretch vdd     vss     sg13g2_buf_1

* peak found
XGf1    found   blank   off_b   arm_b   vdd vss sg13g2_nor3_1
XGf2    sink_on found   vdd     vss     sg13g2_inv_1
XGf3    guard   sink_on vdd     vss     sg13g2_inv_1

* pulse arm
XRsa    vdd     asource vss     rppd    w=0.5u  l=196u  b=0
XMa1    acopy   gate    asource vdd     sg13_lv_pmos  w=2u    l=1u  ng=1
XMan    acopy   acopy   vss     vss     sg13_lv_nmos  w=0.5u  l=1u  ng=1
XMa2    high    acopy   vss     vss     sg13_lv_nmos  w=1u    l=1u  ng=2
XMpa    high    pref    vdd     vdd     sg13_lv_pmos  w=3u    l=0.5u ng=3
XMa3    aset    high    vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMa4    arm     blank   aset    vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMa5    arm     blank   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMa6    arm     vbn     vss     vss     sg13_lv_nmos  w=0.15u l=100u ng=1
XCa     arm     vss     cap_cmim        w=10u   l=10u
XGa1    arm_b   arm     vdd     vss     sg13g2_inv_1

* input in hold
XMi2n   ref     sink_on vsh     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMi2p   ref     found   vsh     vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMi3n   ref     guard   held    vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMi3p   ref     sink_on held    vdd     sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMfh    first   guard   vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* reset drive
XMi1n   reset_b peak_reset vss  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1
XMi1p   reset_b peak_reset vdd  vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1

* reset phases
* The clear switch holds Ch on vsh for the whole reset. For the first 0.35 us
* at tt (0.6 us at ss_cold) the amplifier is also preset to its rest state:
* the first-stage output is held on a diode copy of XM5, and the tracker gate
* and the far plate of the Miller capacitor on a diode copy of the tracker.
* The Miller capacitor thus holds its rest charge whatever Ch held before, and
* the loop takes over again for the rest of the reset.
XMd1    dsrc    vbp     vdd     vdd     sg13_lv_pmos  w=0.3u  l=2u  ng=1   ; about 75 nA
XMd2    dly     reset_b dsrc    vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMd3    dly     reset_b vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XCd     dly     vss     cap_cmim        w=8.2u  l=8.2u                     ; 100 fF, sets the preset length
XMd4    dly2    dly     vss     vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMd5    dly2    vbp     vdd     vdd     sg13_lv_pmos  w=0.15u l=4u  ng=1   ; weak pull-up, dly2 falls once dly passes the NMOS threshold
XGd5    pull_b  peak_reset dly2 vdd vss sg13g2_nand2_1
XGd6    pull    pull_b  vdd     vss     sg13g2_inv_1

* clear switch
XMr     link    peak_reset vsh  vss     sg13_lv_nmos  w=0.5u  l=2u  ng=1   ; long L, off at Vgs = -vsh for low leakage
XRr     hold    link    vss     rppd    w=0.5u  l=68.5u b=0                ; 35 kohm, Ch within 1 mV of vsh before the preset ends

* amplifier preset
* The input pair stays connected. While Ch is still well above vsh the
* mirror sinks the whole 16 uA tail from the first stage, more than XMfp
* gives, so fpreset sags for about 0.2 us of a full-scale clear and then
* recovers. The Miller plate needs its own switch, because through XRz alone
* it would take 0.36 us to move.
XRsd    vdd     dsource vss     rppd    w=0.5u  l=2.45u b=0                ; 1.25 kohm, XRs over eighty
XMtd    preset  preset  dsource vdd     sg13_lv_pmos  w=160u  l=1u  ng=32  ; eighty copies of XMt, a stiff reservoir for the Miller charge
XMkd    preset  vbn     vss     vss     sg13_lv_nmos  w=4u    l=2u  ng=4   ; four vbn units, 50 nA for each tracker copy, a little above the rest current
XMgp    gate    pull_b  preset  vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1 ; gate preset switch, small for little charge at release
XMfp    fpreset vbp     vdd     vdd     sg13_lv_pmos  w=32u   l=2u  ng=8   ; eight vbp units, twice XM6
XMfd    fpreset fpreset vss     vss     sg13_lv_nmos  w=3.6u  l=2u  ng=2   ; two copies of XM5 at twice its rest current, same level
XMfs    first   pull    fpreset vss     sg13_lv_nmos  w=0.3u  l=0.13u ng=1 ; first stage preset switch, small for little charge at release
XMzs    zero    pull_b  preset  vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1 ; Miller plate preset switch, as XMgp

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
Cw8     trk     vss     2f
Cw9     sink    vss     2f

.ends peak_detector
