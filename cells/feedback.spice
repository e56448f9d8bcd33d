.subckt feedback OUT TAP SNSN VSS

* UPPER STRING, 7R
* Each unit is 150 kOhm (23.9 um legs with 11 bends, about 580 squares at 260 Ohm/sq), so 1.2 MOhm
* in all takes 0.67 uA at OUT = 0.8 V while the 131 kOhm tap stays near 47 nV/rtHz.
XR1 OUT N1 VSS rppd w=0.5u l=23.9u b=11
XR2 N1 N2 VSS rppd w=0.5u l=23.9u b=11
XR3 N2 N3 VSS rppd w=0.5u l=23.9u b=11
XR4 N3 N4 VSS rppd w=0.5u l=23.9u b=11
XR5 N4 N5 VSS rppd w=0.5u l=23.9u b=11
XR6 N5 N6 VSS rppd w=0.5u l=23.9u b=11
XR7 N6 TAP VSS rppd w=0.5u l=23.9u b=11

* LOWER UNIT, R
XR8 TAP SNSN VSS rppd w=0.5u l=23.9u b=11

* WIRE LOADS
XCW_TAP TAP VSS cparasitic c=5f
.ends feedback
