.subckt trim_dac VDDA VSS X Y VBD VBDC CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* GATE DRIVE
* TRIMBk is low for a set bit and opens the path to X, TRIMDk is low for a clear bit and opens the path to Y.
xmi5p TRIMB5 TRIM5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u   $ 0.5 um is the least leaky pMOS length
xmi5n TRIMB5 TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum length is the least leaky nMOS
xmj5p TRIMD5 TRIMB5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj5n TRIMD5 TRIMB5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmi4p TRIMB4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmi4n TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmj4p TRIMD4 TRIMB4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj4n TRIMD4 TRIMB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmi3p TRIMB3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmi3n TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmj3p TRIMD3 TRIMB3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj3n TRIMD3 TRIMB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmi2p TRIMB2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmi2n TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmj2p TRIMD2 TRIMB2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj2n TRIMD2 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmi1p TRIMB1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmi1n TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmj1p TRIMD1 TRIMB1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj1n TRIMD1 TRIMB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmi0p TRIMB0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmi0n TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmj0p TRIMD0 TRIMB0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmj0n TRIMD0 TRIMB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* STEERING SWITCHES
* A set bit steers its units into X, which raises OUT. The switches are pMOS with the well on VDDA,
* because pMOS gate tunnelling is far below the nMOS figure, and their gate areas stay near the
* minimum. The switches of bits 5 and 4 are wider so that the steering node stays below 0.6 V at ss_cold.
xmsx5 X TRIMB5 STEER5 VDDA sg13_lv_pmos w=0.6u l=0.13u     $ 32 nA at a VSG of about 0.54 V at ss_cold
xmsy5 Y TRIMD5 STEER5 VDDA sg13_lv_pmos w=0.6u l=0.13u
xmsx4 X TRIMB4 STEER4 VDDA sg13_lv_pmos w=0.3u l=0.13u
xmsy4 Y TRIMD4 STEER4 VDDA sg13_lv_pmos w=0.3u l=0.13u
xmsx3 X TRIMB3 STEER3 VDDA sg13_lv_pmos w=0.15u l=0.13u    $ minimum size from here down
xmsy3 Y TRIMD3 STEER3 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsx2 X TRIMB2 STEER2 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsy2 Y TRIMD2 STEER2 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsx1 X TRIMB1 STEER1 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsy1 Y TRIMD1 STEER1 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsx0 X TRIMB0 STEER0 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmsy0 Y TRIMD0 STEER0 VDDA sg13_lv_pmos w=0.15u l=0.13u

* CASCODES
* One cascode a bit at the unit cascode density (1 nA per 1u/2u finger), so VBDC holds every unit
* at the same VSD and the switch drop never reaches the units.
xmc5 STEER5 VBDC UNIT5 VDDA sg13_lv_pmos w=32u l=2u ng=32
xmc4 STEER4 VBDC UNIT4 VDDA sg13_lv_pmos w=16u l=2u ng=16
xmc3 STEER3 VBDC UNIT3 VDDA sg13_lv_pmos w=8u l=2u ng=8
xmc2 STEER2 VBDC UNIT2 VDDA sg13_lv_pmos w=4u l=2u ng=4
xmc1 STEER1 VBDC UNIT1 VDDA sg13_lv_pmos w=2u l=2u ng=2
xmc0 STEER0 VBDC UNIT0 VDDA sg13_lv_pmos w=1u l=2u

* HALF UNIT
* Two units in series carry half the unit current with the unit geometry, and its cascode matches
* the stack VSD of the bit units. It sources into Y while CAL is high and into X after calibration.
* The search ends on the largest code below the null, up to one LSB low, and moving the half unit
* from Y to X afterwards raises OUT by half an LSB, which centres the residual on zero.
xmh_top HALFMID VBD VDDA VDDA sg13_lv_pmos w=1u l=8u      $ unit geometry, so it tracks the bits
xmh_bot HALF VBD HALFMID VDDA sg13_lv_pmos w=1u l=8u
xmhc STEERH VBDC HALF VDDA sg13_lv_pmos w=1u l=2u         $ one unit cascode
xmci CALB CAL VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u        $ as the bit inverters, for leakage
xmcin CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmcj CALD CALB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmcjn CALD CALB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmshx X CALD STEERH VDDA sg13_lv_pmos w=0.15u l=0.13u     $ minimum, as the small bit switches
xmshy Y CALB STEERH VDDA sg13_lv_pmos w=0.15u l=0.13u

* UNIT SOURCES
* Each bit is one device of 2^k unit fingers (1u/8u, 1 nA at VBD). The kit draws mismatch on the
* whole gate area, which gives a bit the spread of 2^k separate units, and the whole-circuit
* transient runs far faster than with 63 devices.
xmu5 UNIT5 VBD VDDA VDDA sg13_lv_pmos w=32u l=8u ng=32
xmu4 UNIT4 VBD VDDA VDDA sg13_lv_pmos w=16u l=8u ng=16
xmu3 UNIT3 VBD VDDA VDDA sg13_lv_pmos w=8u l=8u ng=8
xmu2 UNIT2 VBD VDDA VDDA sg13_lv_pmos w=4u l=8u ng=4
xmu1 UNIT1 VBD VDDA VDDA sg13_lv_pmos w=2u l=8u ng=2
xmu0 UNIT0 VBD VDDA VDDA sg13_lv_pmos w=1u l=8u

.ends trim_dac
