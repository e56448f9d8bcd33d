.subckt cal_switch VDDA VSS SNSP SNSN TAP INP INN CAL

* GATE DRIVE
* Sized for leakage, since they idle for the whole of normal operation. The sg13_lv nMOS leaks
* least at minimum length and the pMOS at 0.5 um.
XNI1 CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPI1 CALB CAL VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XNI2 CALD CALB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPI2 CALD CALB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u

* Every signal here stays between 0 and 0.17 V, where a pMOS with its gate at VSS never turns on,
* so the switches are nMOS alone. A pMOS half would add only its well leakage to INP and INN.

* S1 SNSP TO INP, CLOSED WHILE CAL LOW
* Guarded like S2 and S4 below, with the middle node on SNSN in calibration.
XN1A SNSP CALB M1 VSS sg13_lv_nmos w=1u l=0.13u         ; 2.3 kOhm for the pair at ss_cold, 0.1 V
XN1B M1 CALB INP VSS sg13_lv_nmos w=1u l=0.13u
XG1 M1 CALD SNSN VSS sg13_lv_nmos w=0.3u l=0.13u

* S3 TAP TO INN, CLOSED WHILE CAL LOW
* Keep this gate small and single. With VDDA on its gate it tunnels about 30 pA into INN at ff_hot,
* and that current is not trimmed because S3 is open in calibration, so it shifts the input by 4 uV
* through the tap. Its own leak in calibration (0.35 nA at ff_hot) only meets the 3 kOhm of S4.
XN3 TAP CALB INN VSS sg13_lv_nmos w=0.3u l=0.13u        ; 4.4 kOhm at ss_cold, 0.1 V

* S2 SNSN TO INP AND S4 SNSN TO INN, CLOSED WHILE CAL HIGH
* Each is two devices in series, with a guard that ties the middle node to SNSP while they are open.
* An sg13_lv nMOS at VGS = 0 leaks about 1 nA per um at ff_hot, and the guard leaves the inner device
* only the residual offset across it. Unguarded, S4 would leak into INN through the 131 kOhm tap.
XN2A SNSN CALD M2 VSS sg13_lv_nmos w=0.5u l=0.13u       ; 3.7 kOhm for the pair at ss_cold
XN2B M2 CALD INP VSS sg13_lv_nmos w=0.5u l=0.13u
XG2 M2 CALB SNSP VSS sg13_lv_nmos w=0.3u l=0.13u        ; carries only the leak of XN2A
XN4A SNSN CALD M4 VSS sg13_lv_nmos w=0.5u l=0.13u
XN4B M4 CALD INN VSS sg13_lv_nmos w=0.5u l=0.13u
XG4 M4 CALB SNSP VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
XCW_INP INP VSS cparasitic c=10f
XCW_INN INN VSS cparasitic c=10f
XCW_TAP TAP VSS cparasitic c=5f
.ends cal_switch
