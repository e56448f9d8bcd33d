.subckt detector VDDA VSS OUT DET DET_EN

* ENABLE DRIVE
* Sized for leakage with DET_EN low. The sg13_lv nMOS leaks least at minimum length and the pMOS
* at 0.5 um, so the whole detector idles at about 2.5 nA at ff_hot.
XNE1 ENB DET_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPE1 ENB DET_EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XNE2 EN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPE2 EN ENB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u

* S5 OUT TO DIN, CLOSED WHILE DET_EN HIGH
XN5 OUT EN DIN VSS sg13_lv_nmos w=0.15u l=0.13u         ; DIN is a gate, so minimum width for least leak
XP5 OUT ENB DIN VDDA sg13_lv_pmos w=0.15u l=0.13u       ; OUT sits near VDDA/2, so both halves pass it

* HEADER
XPH VV ENB VDDA VDDA sg13_lv_pmos w=1u l=0.5u           ; 0.7 nA off at ff_hot, 8 mV drop at the crowbar peak

* THRESHOLD INVERTER
* Long channels hold the crowbar current at the trip point under 1 uA at ff_hot. The nMOS is
* 16 um long because the sg13_lv nMOS is far stronger than the pMOS at VDDA/2.
XP1 MID DIN VV VDDA sg13_lv_pmos w=0.5u l=4u
XN1 MID DIN VSS VSS sg13_lv_nmos w=0.3u l=16u

* OUTPUT INVERTER
XP2 DET MID VV VDDA sg13_lv_pmos w=0.3u l=8u            ; weaker again, 0.45 uA peak at ff_hot
XN2 DET MID VSS VSS sg13_lv_nmos w=0.3u l=16u

* CLAMPS WHILE DISABLED
* MID is clamped too, so XP1 drains the header leak and VV stays below 0.3 V instead of floating.
XCI DIN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCM MID ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCD DET ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
XCW_DIN DIN VSS cparasitic c=2f
XCW_DET DET VSS cparasitic c=5f
.ends detector
