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
XRz     gate    zero    vss     rppd    w=0.5u  l=470u  b=0                ; 240 kohm, mid-band gain for 10 nA tracking
XCc     zero    first   cap_cmim        w=32u   l=32u                      ; 1.5 pF Miller, zero below the 10 nA crossover

* tracker
XRs     vdd     source  vss     rppd    w=0.5u  l=196u  b=0                ; 100 kohm degeneration caps gm at high current
XMt     hold    gate    source  vdd     sg13_lv_pmos  w=2u    l=1u  ng=1   ; small gate for a high parasitic pole, 1.6 uA at full slope

* hold capacitor
XCh     hold    vss     cap_cmim        w=25.8u l=25.8u                    ; 1 pF

* reset drive
XMi1n   reset_b peak_reset vss  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1
XMi1p   reset_b peak_reset vdd  vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1
XMi2n   clear   reset_b starve  vss     sg13_lv_nmos  w=0.74u l=0.13u ng=1
XMi2s   starve  vbn     vss     vss     sg13_lv_nmos  w=1u    l=2u  ng=1   ; one vbn unit, 1 uA slows the switch turn-off
XMi2p   clear   reset_b vdd     vdd     sg13_lv_pmos  w=1.12u l=0.13u ng=1
XCe     clear   vss     cap_cmim        w=5u    l=5u                       ; 37 fF, 50 ns fall with the 1 uA pull-down

* The switch is turned off slowly so that its channel charge leaves through vsh
* instead of landing on Ch.

* reset switch
XMr     link    clear   vsh     vss     sg13_lv_nmos  w=0.5u  l=2u  ng=1   ; long L, off at Vgs = -vsh for low leakage
XRr     hold    link    vss     rppd    w=0.5u  l=137u  b=0                ; 70 kohm, limits the kick into vsh to 3 uA

* tracker off in reset
XMoff   first   clear   vss     vss     sg13_lv_nmos  w=0.5u  l=0.5u ng=1  ; overrides the 2 uA first stage output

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

.ends peak_detector
