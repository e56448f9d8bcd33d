.subckt bias VDDA VSS IBIAS CAL VBP VBPC VBD VBDC VGZ VZR GZSTACK

* Every branch is forced by IBIAS and none is self-biased, so there is no zero-current state
* and no start-up path.

* INPUT MIRROR
XMNI1 nmirror nmirror VSS VSS sg13_lv_nmos w=1u l=8u      ; 62.5 nA a unit keeps VGS above 4 U_T at ff_hot
XMNI2 nmirror nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNI3 nmirror nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNI4 nmirror nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNIC IBIAS IBIAS nmirror VSS sg13_lv_nmos w=4u l=8u ng=4 ; stacked diode, saturated at ff_hot too
XMNA1 sinka nmirror VSS VSS sg13_lv_nmos w=1u l=8u        ; four units, 250 nA into the VBP reference
XMNA2 sinka nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNA3 sinka nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNA4 sinka nmirror VSS VSS sg13_lv_nmos w=1u l=8u
XMNAC VBP IBIAS sinka VSS sg13_lv_nmos w=4u l=8u ng=4     ; copy of MNIC, nMOS gds is too poor to leave bare
XMNC  sinkc nmirror VSS VSS sg13_lv_nmos w=1u l=8u        ; one unit, 62.5 nA into the VBPC generator
XMNCC VBPC IBIAS sinkc VSS sg13_lv_nmos w=1u l=8u         ; copy of one MNIC finger
XMND1 sinkd nmirror VSS VSS sg13_lv_nmos w=1u l=8u        ; one unit, 62.5 nA, for a 1 nA DAC unit at the 1 uA tail
XMNDC VBD IBIAS sinkd VSS sg13_lv_nmos w=1u l=8u          ; copy of one MNIC finger
XMNE1 sinke nmirror VSS VSS sg13_lv_nmos w=1u l=8u        ; one unit, 62.5 nA into the VBDC generator
XMNEC VBDC IBIAS sinke VSS sg13_lv_nmos w=1u l=8u         ; copy of one MNIC finger

* VBP REFERENCE
XMPA  pref VBP VDDA VDDA sg13_lv_pmos w=4u l=4u           ; the contract device at 250 nA
XMPAC VBP VBPC pref VDDA sg13_lv_pmos w=4u l=1u           ; the contract cascode, holds MPA at the load VSD

* VBPC GENERATOR
* MPCT runs near triode with its gate on VBPC, so pcas sits one load VSD below VDDA.
XMPCT pcas VBPC VDDA VDDA sg13_lv_pmos w=0.5u l=20u       ; length sets that VSD, 0.16 to 0.22 V over corners
XMPCD VBPC VBPC pcas VDDA sg13_lv_pmos w=1u l=1u          ; cascode replica at 62.5 nA/sq, well on VDDA

* VBD REFERENCE
* 62 units and a half unit share the 62.5 nA, so each carries the 1 nA of a DAC unit.
* The bank is one instance with m=62. Its units share one mismatch draw, which moves the
* LSB of every code alike, and the whole-circuit transient runs far faster than with 62 devices.
* At ff_hot these diodes sit at only 0.09 V, below the cascoded DAC unit's VSD, which leaves
* a DAC unit there a few percent above its reference. That scales the LSB alone.
XMPD VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u m=62      ; 62 DAC units as one device, see above
XMPDH1 dhalf VBD VDDA VDDA sg13_lv_pmos w=1u l=8u         ; two units in series make the half unit
XMPDH2 VBD VBD dhalf VDDA sg13_lv_pmos w=1u l=8u

* VBDC GENERATOR
* MPET shares its gate with MPED, so dcas settles within microseconds. With a fixed gate from
* elsewhere MPET sits near saturation and dcas took over 50 us to settle at power-up.
XMPET dcas VBDC VDDA VDDA sg13_lv_pmos w=2u l=20u         ; length sets the DAC unit VSD, 0.16 to 0.24 V over corners
XMPED VBDC VBDC dcas VDDA sg13_lv_pmos w=62u l=2u ng=62   ; 62 DAC cascodes at 1 nA a finger

* REPLICA STACK
XMPR  GZSTACK VBP VDDA VDDA sg13_lv_pmos w=16u l=10u ng=4 ; 400 nA, long fingers, no room for a cascode

* CAL GATING
* The stack keeps its current while CAL is high, so VZR never moves. A transmission gate
* separates VGZ from the stack top and a stacked pull-down takes VGZ to VSS. The switches are
* near minimum size because their charge lands on VGZ and GZSTACK at each CAL edge.
XMCN1 calb CAL VSS VSS sg13_lv_nmos w=0.15u l=2u          ; long channel for leakage at ff_hot
XMCP1 calb CAL VDDA VDDA sg13_lv_pmos w=0.3u l=2u           ; twice the nMOS width for a mid-rail trip
XMCN2 cald calb VSS VSS sg13_lv_nmos w=0.15u l=2u          ; as the first inverter
XMCP2 cald calb VDDA VDDA sg13_lv_pmos w=0.3u l=2u         ; as the first inverter
XMPZ  VGZ cald GZSTACK GZSTACK sg13_lv_pmos w=0.3u l=0.5u ; pass, well on its source to drop body effect
XMNP  VGZ calb GZSTACK VSS sg13_lv_nmos w=0.15u l=0.5u    ; pass, carries VGZ at ff_hot where the pMOS is weak
XMNZ1 VGZ cald zmid VSS sg13_lv_nmos w=0.15u l=1u         ; pull-down, stacked for leakage
XMNZ2 zmid cald VSS VSS sg13_lv_nmos w=0.15u l=1u          ; as MNZ1

* RESERVOIRS
XCGZ  GZSTACK VSS cap_cmim w=12u l=12u                    ; supplies the charge of VGZ when CAL falls
XCZR  VZR VSS cap_cmim w=16u l=16u                        ; stiffens VZR against the plate switch

* CALIBRATION BUFFER OF VZR
* While CAL is high the plate of Cc is held at VZR, so each swing of OUT pushes Cc dOUT/dt into VZR
* one way or the other. With the short M6 units OUT falls at 5 to 8 V/us during a decision, and a
* fixed 1 uA source let VZR fall below VSS. During calibration a follower of ten MR units and a
* diode of ten M6U units join VZR. The follower's gate comes from a stack of its own, one MRU over
* one M6U at 100 nA, because with its gate on GZSTACK the replica MR dragged the gate down with VZR
* and ngspice lost the step on an OUT edge. At rest both carry about ten times the replica unit
* current, so VZR keeps its replica level, and a kick either way turns one of them on exponentially.
XMPRS vzrboost calb VDDA VDDA sg13_lv_pmos w=1u l=1u     ; on while CAL is high; 1u long for its off leak at ff_hot
XMRB  vzrboost boostref VZR VSS sg13_lv_nmos w=10u l=1u ng=10 ; ten MR units as a follower, 1.1 to 1.5 uA at rest
XMPF  boostref VBP VDDA VDDA sg13_lv_pmos w=4u l=10u      ; 100 nA, one finger of MPR
XMRF  boostref boostref boostmid VSS sg13_lv_nmos w=1u l=1u ; one MRU
XM6F  boostmid boostmid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one M6U
XCBF  boostref VSS cap_cmim w=12u l=12u                   ; holds the follower gate through a kick
XMDW  vzrdiode VZR VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10 ; ten M6U units, gate on VZR
XMDS  VZR cald vzrdiode VSS sg13_lv_nmos w=1u l=0.5u      ; closes the diode while CAL is high

* WIRE LOADS
XCW_VBP  VBP  VSS cparasitic c=20f
XCW_VBPC VBPC VSS cparasitic c=15f
XCW_VBD  VBD  VSS cparasitic c=20f
XCW_VBDC VBDC VSS cparasitic c=15f
XCW_VGZ  VGZ  VSS cparasitic c=5f
XCW_VZR  VZR  VSS cparasitic c=5f
XCW_DCAS dcas VSS cparasitic c=5f
XCW_BOOST vzrboost VSS cparasitic c=5f
XCW_DIODE vzrdiode VSS cparasitic c=5f

.ends bias
