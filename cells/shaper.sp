* ------------------------------------------------------------------------------
* shaper.sp  third-order shaper, pole stage and MFB filter
* ------------------------------------------------------------------------------
.subckt shaper vdd vss iz vsh vcmb vbl vbn vbp

* ==============================================================================
* pole stage
* ==============================================================================

* feedback pole
XRf1     iz       pole     vss           rppd          w=0.5u  l=768u   b=0  ; 390 kohm, tau1 = 0.27 us with Cf1
XCf1     iz       pole               cap_cmim       w=21.55u l=21.55u      ; 0.7 pF, 28.6 mV/fC step

* tail and input pair
XMpt     ptail    vbp      vdd      vdd  sg13_lv_pmos  w=32u   l=2u   ng=8   ; eight vbp units, 8 uA
XMp1     pd1      iz       ptail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6   ; 60 um2 for 0.4 mV pair offset sigma
XMp2     po1      vcmb     ptail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6   ; copy of XMp1

* mirror load
XMp3     pd1      pd1      vss      vss  sg13_lv_nmos  w=5u    l=10u  ng=1   ; low gm/I and 50 um2, adds 0.3 mV offset sigma
XMp4     po1      pd1      vss      vss  sg13_lv_nmos  w=5u    l=10u  ng=1   ; copy of XMp3

* output stage
XMp5     pole     po1      vss      vss  sg13_lv_nmos  w=3u    l=1u   ng=1   ; Vgs matched to XMp3 at 12 uA
XMp6     pole     vbp      vdd      vdd  sg13_lv_pmos  w=48u   l=2u   ng=12  ; twelve vbp units, 12 uA

* compensation
XRpz     po1      pzero    vss           rppd          w=0.5u  l=14u    b=0  ; 7 kohm, about 1/gm of XMp5
XCpc     pzero    pole               cap_cmim       w=24.5u l=24.5u        ; 0.9 pF Miller, 62 deg at ff_hot

* ==============================================================================
* MFB filter
* ==============================================================================

* passive network
* The passive values aim at f0 = 0.77 MHz and A2 = 7.75, because the OTA's
* finite gain and bandwidth bring them to 0.68 MHz and 7.5 (Q 0.60) at tt.
XR1      pole     fx       vss           rppd          w=0.5u  l=56u    b=0  ; 28.6 kohm input
XR2      fx       vsh      vss           rppd          w=0.5u  l=435.7u b=0  ; 221 kohm, A2 = 7.75 centres the gain
XR3      fx       fn       vss           rppd          w=0.5u  l=149.7u b=0  ; 76 kohm, sets f0 with C1 and C2
XC1      fx       vss                cap_cmim       w=65.27u l=65.27u      ; 6.4 pF, 16 C2
XC2      fn       vsh                cap_cmim       w=16.28u l=16.28u      ; 0.4 pF keeps the resistor noise low

* + input reference
* The divider copies XR1 and XR2, so vsh rests at vbl when the pole output
* rests at vcmb. Its capacitor is large because the divider noise reaches
* vsh with a gain of nine down to DC.
XRa      vbl      vref2    vss           rppd          w=0.5u  l=435.7u b=0  ; copy of XR2
XRb      vcmb     vref2    vss           rppd          w=0.5u  l=56u    b=0  ; copy of XR1
XCref    vref2    vcmb               cap_cmim       w=81.6u l=81.6u        ; 10 pF, divider noise about 15 e-

* tail and input pair
XMft     ftail    vbp      vdd      vdd  sg13_lv_pmos  w=40u   l=2u   ng=10  ; ten vbp units, 10 uA
XMf1     fd1      fn       ftail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6   ; 60 um2 for 0.4 mV pair offset sigma
XMf2     fo1      vref2    ftail    vdd  sg13_lv_pmos  w=30u   l=2u   ng=6   ; copy of XMf1

* mirror load
XMf3     fd1      fd1      vss      vss  sg13_lv_nmos  w=5u    l=10u  ng=1   ; low gm/I and 50 um2, adds 0.3 mV offset sigma
XMf4     fo1      fd1      vss      vss  sg13_lv_nmos  w=5u    l=10u  ng=1   ; copy of XMf3

* output stage
XMf5     vsh      fo1      vss      vss  sg13_lv_nmos  w=6u    l=1u   ng=2   ; Vgs matched to XMf3 at 30 uA
XMf6     vsh      vbp      vdd      vdd  sg13_lv_pmos  w=120u  l=2u   ng=30  ; thirty vbp units, 30 uA

* compensation
XRfz     fo1      fzero    vss           rppd          w=0.5u  l=8u     b=0  ; 4 kohm, about 1/gm of XMf5
XCfc     fzero    vsh                cap_cmim       w=16u   l=16u          ; 0.4 pF Miller

* wire load, estimated
Cw1      iz       vss      5f
Cw2      pole     vss      5f
Cw3      fx       vss      5f
Cw4      fn       vss      3f
Cw5      vref2    vss      3f
Cw6      vsh      vss      5f

.ends shaper
