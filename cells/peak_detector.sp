* ------------------------------------------------------------------------------
* peak_detector.sp  current-mode peak detector with hold buffer
* ------------------------------------------------------------------------------
.subckt peak_detector vdd vss vsh peak_reset held vbn vbp

* amplifier tail
XMtn    tbias   vbn     vss     vss     sg13_lv_nmos  w=1u    l=2u    ng=1   ; one vbn unit, 1 uA into the tail diode
XMtd    tbias   tbias   vdd     vdd     sg13_lv_pmos  w=8u    l=1u    ng=2   ; wide, so the tail saturates at about 0.1 V
XMta    tail    tbias   vdd     vdd     sg13_lv_pmos  w=88u   l=1u    ng=22  ; eleven copies of XMtd, 12 uA for 75 uS of pair gm

* amplifier input pair
* The wells are on vdd, so no well node follows vsh under the hold-side gate.
XM1     d1      vsh     tail    vdd     sg13_lv_pmos  w=3u    l=0.15u ng=1   ; copy of XM2
XM2     d2      hold    tail    vdd     sg13_lv_pmos  w=3u    l=0.15u ng=1   ; 1.4 fF of gate, 0.07 % of Ch; gm from the tail current
XM1c    left    vss     d1      d1      sg13_lv_pmos  w=2u    l=0.5u  ng=1   ; cascode on vss, drains of the pair alike
XM2c    out     vss     d2      d2      sg13_lv_pmos  w=2u    l=0.5u  ng=1   ; copy of XM1c

* amplifier mirror
* XM3 takes its gate from the top of its cascode, so XM3 and XM4 work at the
* same drain voltage, and the output stays a high impedance against the small
* diode XMn. A plain mirror lost half of the output current into XM4.
XM3c    left    cb      y3      vss     sg13_lv_nmos  w=2.75u l=0.5u  ng=1   ; moderate inversion, sets y3 about 0.1 V under left
XM4c    out     cb      y4      vss     sg13_lv_nmos  w=2.75u l=0.5u  ng=1   ; copy of XM3c
XM3     y3      left    vss     vss     sg13_lv_nmos  w=11u   l=1u    ng=2   ; 5.5 uA, near weak inversion for a low saturation voltage
XM4     y4      left    vss     vss     sg13_lv_nmos  w=11u   l=1u    ng=2   ; copy of XM3

* cascode bias
XMrb    cb      tbias   vdd     vdd     sg13_lv_pmos  w=5.5u  l=1u    ng=1   ; a sixteenth of the tail
XMr3c   cb      cb      yr      vss     sg13_lv_nmos  w=1u    l=0.5u  ng=1   ; XM3c at a third of its current density
XMr3    yr      yr      vss     vss     sg13_lv_nmos  w=4u    l=1u    ng=1   ; XM3 at a third of its current density

* current source bias
* Ib, dI and the follower current come from a diode of their own, because the
* drains of XMib and XMfb swing at every reset and kicked the shared vbp line,
* on which no transistor of the cell now sits.
XMin    ibias   vbn     vss     vss     sg13_lv_nmos  w=1u    l=2u    ng=1   ; one vbn unit, 1 uA
XMid    ibias   ibias   vdd     vdd     sg13_lv_pmos  w=4u    l=2u    ng=1   ; a vbp unit

* standing bias and NMOS diode
XMib    out     ibias   vdd     vdd     sg13_lv_pmos  w=0.5u  l=2u    ng=1   ; an eighth of XMid, Ib about 0.16 uA
XMn     out     out     vss     vss     sg13_lv_nmos  w=0.2u  l=1.5u  ng=1   ; narrow, lifts out to the level of left, XM4c stays saturated
XMm     mx      out     vss     vss     sg13_lv_nmos  w=0.2u  l=1.5u  ng=1   ; copy of XMn
XMmc    gate    casc    mx      vss     sg13_lv_nmos  w=0.5u  l=1u    ng=1   ; holds mx near out, so XMm copies XMn within 2.5 %
XMf     vss     out     casc    casc    sg13_lv_pmos  w=1u    l=0.5u  ng=1   ; follower, casc one PMOS Vsg above out
XMfb    casc    ibias   vdd     vdd     sg13_lv_pmos  w=2u    l=10u   ng=1   ; 0.1 uA

* PMOS diode node
* The tracker carries the amplifier current above dI. Once that current falls
* below dI, the excess pulls the gate to vdd, above the tracker source.
XMip    gate    ibias   vdd     vdd     sg13_lv_pmos  w=0.5u  l=2u    ng=1   ; copy of XMib
XMdi    gate    ibias   vdd     vdd     sg13_lv_pmos  w=0.15u l=10u   ng=1   ; dI about 10 nA, 0.13 mV of offset at 75 uS
XMp     gate    gate    source  vdd     sg13_lv_pmos  w=1u    l=0.25u ng=1   ; 0.4 fF of gate, node about 5.5 fF in all
XMt     hold    gate    source  vdd     sg13_lv_pmos  w=1u    l=0.25u ng=1   ; copy of XMp, 2.6 uA at 0.6 V of Vsg

* tracker source
XRv     vdd     source  vss     rppd    w=0.5u  l=24.5u b=0                  ; 12.5 kohm, 60 to 90 mV of reverse Vgs on the tracker in hold
XMv     source  vbn     vss     vss     sg13_lv_nmos  w=5u    l=2u    ng=5   ; five vbn units, 5 uA

* hold capacitor
XCh     hold    vss     cap_cmim        w=36.5u l=36.5u                      ; 2 pF

* load on the shared vbp line
* The cell that this one replaced loaded vbp with about 2 pF of gates. Without
* that load the front end's power-up at ss_cold moved vsh by 0.7 mV after the
* first search decision, so a capacitor of the same size stays on the line.
XCbp    vbp     vdd     cap_cmim        w=36.5u l=36.5u                      ; 2 pF

* reset drive
XMi1n   reset_b peak_reset vss  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1   ; kit inverter sizes, drives gates only
XMi1p   reset_b peak_reset vdd  vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1   ; kit inverter sizes, drives gates only

* clear switch
* Ch is cleared to vss, never into vsh. In hold the middle node is held on
* held, so XMr1 has no drain-source voltage and a negative Vgs.
XMr1    hold    peak_reset mid  vss     sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   ; clears 2 pF to 1 % within 0.1 us
XMr2    mid     peak_reset vss  vss     sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   ; copy of XMr1
XMg     mid     reset_b held    vss     sg13_lv_nmos  w=0.3u  l=0.5u  ng=1   ; small, carries only the leakage of XMr2
XMpu    gate    reset_b vdd     vdd     sg13_lv_pmos  w=0.3u  l=0.13u ng=1   ; tracker off in the reset, small for the gate node

* buffer bias
* The buffer takes its gates from a diode of its own. On the shared vbp line
* the drain swing of XMb6 and XMba at a peak reset, with held falling from up
* to 0.9 V, kicked vbp by 4 mV and moved vsh by 5 mV for over a microsecond.
XMbn    bbias   vbn     vss     vss     sg13_lv_nmos  w=1u    l=2u    ng=1   ; one vbn unit, 1 uA
XMbd    bbias   bbias   vdd     vdd     sg13_lv_pmos  w=4u    l=2u    ng=1   ; a vbp unit

* buffer tail
XMba    btail   bbias   vdd     vdd     sg13_lv_pmos  w=16u   l=2u    ng=4   ; four vbp units, 4 uA

* buffer input pair
XMb1    bleft   held    btail   btail   sg13_lv_pmos  w=10u   l=1u    ng=2   ; weak inversion, low Vsg for 0.5 V input at ss
XMb2    bright  hold    btail   btail   sg13_lv_pmos  w=10u   l=1u    ng=2   ; copy of XMb1

* buffer mirror
XMb3    bleft   bleft   vss     vss     sg13_lv_nmos  w=1u    l=1u    ng=1   ; density matched to XMb5
XMb4    bright  bleft   vss     vss     sg13_lv_nmos  w=1u    l=1u    ng=1   ; copy of XMb3

* buffer output stage
XMb5    held    bright  vss     vss     sg13_lv_nmos  w=15u   l=1u    ng=3   ; 30 uA, gm for the 5 pF pole
XMb6    held    bbias   vdd     vdd     sg13_lv_pmos  w=120u  l=2u    ng=30  ; thirty vbp units, 30 uA

* buffer compensation
XRzb    bright  bzero   vss     rppd    w=0.5u  l=20u   b=0                  ; 5 kohm, zero into the left half plane
XCcb    bzero   held    cap_cmim        w=32u   l=32u                        ; 1.5 pF Miller

* wire load, estimated
Cw1     gate    vss     1f
Cw2     hold    vss     2f
Cw3     out     vss     1f
Cw4     tail    vss     1f
Cw5     left    vss     1f
Cw6     bright  vss     2f
Cw7     held    vss     2f

.ends peak_detector
