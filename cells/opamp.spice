.subckt opamp VDDA VSS INP INN OUT X Y VBP VBPC VGZ VZR GZSTACK CAL OUT1 Z COMMON

* TAIL
xmtail TAIL VBP VDDA VDDA sg13_lv_pmos w=16u l=4u ng=4     $ 1 uA, four fingers of the VBP reference
xmtailc COMMON VBPC TAIL VDDA sg13_lv_pmos w=16u l=1u ng=4 $ holds the tail VSD near 0.2 V

* INPUT PAIR
* The drains go to the folding nodes X and Y, whose level is set by the auxiliary nMOS below and
* not by the output, so the pair keeps 5 U_T or more of VSD at 0 V common mode (least at ff_hot).
* Keep the fingers at 10 um. In the models a single finger of 40 um shows about 0.1 V more VSG than
* four of 10 um at the same current, a step that appears between 20 and 40 um of finger width.
* The gate area trades flicker, which falls with it, against gate-current noise, which grows with
* it. The two meet near 660 um2 at ff_hot (31 and 24 nV/rtHz a device at the input).
xminn X INN COMMON VDDA sg13_lv_pmos w=120u l=5.5u ng=12  $ 500 nA at 23 nA/sq, gm/ID 30, 38, 24 (tt, ss_cold, ff_hot)
xminp Y INP COMMON VDDA sg13_lv_pmos w=120u l=5.5u ng=12  $ twin of xminn

* FOLDING SINKS
* Each sink carries the pair current, the DAC's share and the cascode current, about 630 nA,
* ratioed 20:8 from one VBP finger. A 1u source would run 11 to 19 % above a 4u finger because of
* its narrow width. VBN carries about 1000 um2 of gate, so its bias is a whole VBP finger. With
* 134 nA VBN lagged the tail at power-up, the pair drove X, Y and COMMON to 0.8 V, and the pair's
* gate capacitance held them there for 45 us, into the full bench's raw offset window.
xmbias VBN VBP VDDA VDDA sg13_lv_pmos w=4u l=4u           $ 250 nA
xmbiasd VBN VBN VSS VSS sg13_lv_nmos w=5.6u l=30u ng=8    $ eight sink fingers
xmsinkx X VBN VSS VSS sg13_lv_nmos w=14u l=30u ng=20      $ 420 um2, 30u keeps gm/ID at 17 (13 to 20) for noise and offset
xmsinky Y VBN VSS VSS sg13_lv_nmos w=14u l=30u ng=20      $ twin of xmsinkx

* REGULATED CASCODES
* Each auxiliary nMOS holds its folding node at its own VGS and drives the cascode gate, which
* multiplies the cascode output resistance by its gain of 30 or more. Without it the first stage
* gave 43 dB at ff_hot, because sink and cascode share only the 0.24 V that OUT1 sits at there.
* The auxiliary amplifiers' noise reaches the input through the sinks' gds. With 1u/4u devices and
* the sinks at 3.7 U_T of VDS at ff_hot it was 75 of 145 nV/rtHz there. The long auxiliary nMOS
* lifts X by 50 mV at ff_hot and 15 mV at ss_cold, which cuts the sinks' gds, and the larger gates
* of both devices cut their flicker.
xmauxsx VCX VBP VDDA VDDA sg13_lv_pmos w=2u l=8u          $ about 70 nA load, 16 um2 for flicker
xmauxx VCX X VSS VSS sg13_lv_nmos w=1u l=16u              $ X at 0.17, 0.25, 0.32 V (ff_hot, tt, ss_cold)
xmauxsy VCY VBP VDDA VDDA sg13_lv_pmos w=2u l=8u
xmauxy VCY Y VSS VSS sg13_lv_nmos w=1u l=16u              $ twin of xmauxx, 16 um2 for the sink VDS match
xmcasx MIRROR VCX X VSS sg13_lv_nmos w=4u l=2u            $ 55 nA/sq, weak inversion
xmcasy OUT1 VCY Y VSS sg13_lv_nmos w=4u l=2u              $ twin of xmcasx
* The auxiliary loop closes through the cascode's source node. A hand estimate (gm from the
* currents at n U_T, capacitances from the gate areas) puts that pole, gm_cas/C_Y, near 18 Mrad/s,
* and the auxiliary stage's crossover, gm_aux/C_VCX, near 46 Mrad/s with no added capacitance:
* about 20 degrees of local margin. Its recovery from the rail during calibration was the edge
* where ngspice lost the step. About 0.2 pF more moves the crossover near 7 Mrad/s (estimate).
xccx VCX VSS cap_cmim w=12u l=12u                         $ 0.22 pF, local loop margin 70 degrees or more (local_loop bench)
xccy VCY VSS cap_cmim w=12u l=12u                         $ twin of xccx

* OUTPUT MIRROR
* It carries only the cascode current of about 100 nA, and its gm scales its share of the noise
* (42 of 115 nV/rtHz at ff_hot) and of the offset. Longer or larger gates cut that share but cost
* loop phase margin through the mirror pole, and a 12u channel slowed the calibration decisions.
xmmirx MIRROR MIRROR VDDA VDDA sg13_lv_pmos w=4u l=6u     $ 24 um2, moderate inversion
xmmiry OUT1 MIRROR VDDA VDDA sg13_lv_pmos w=4u l=6u       $ twin of xmmirx, VSD of 0.53 V or more (ss_cold, 10 mV)

* SECOND STAGE
* M6U is a minimum-length unit in weak inversion, 45 to 70 nA/sq at 1.25 to 2 uA. The reverse
* short-channel effect puts its VGS 0.19 to 0.23 V above that of a 1 um unit of the same aspect
* ratio, so OUT1 stays at 0.23 V or more at ff_hot for the Y-side cascode. At OUT = 80 mV
* (2.5 U_T at 105 C) no unit is fully saturated, and M6U keeps a gm/gds of 3.8 there.
xm6_1 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ M6U, repeated so the replica M6R matches
xm6_2 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_3 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_4 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_5 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_6 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_7 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_8 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_9 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_10 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_11 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6_12 OUT OUT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* No cascode on M7, because OUT reaches 0.80 V at VDDA = 1.08 V.
xm7 OUT VBP VDDA VDDA sg13_lv_pmos w=32u l=4u ng=8        $ 2 uA, 4u fingers as in the VBP reference

* COMPENSATION
* One MRU with the ceiling gives R_Z gm2 = k of 1.95 or more at ff_hot and 100 mV input, where k
* is least (20 samples, extracted core). At the low end of the input OUT1 rises above the replica
* level and MZ alone runs away, so the ceiling below caps R_Z and with it the loop gain above the
* nulling zero, gm1 (R_Z - 1/gm2) / 8.
xcc Z OUT cap_cmim w=40.3u l=40.3u                        $ 2.4 pF, the crossover near 100 kHz at ff_hot; bottom plate on the driven node

* NULLING RESISTOR
xmz_1 Z VGZ OUT1 VSS sg13_lv_nmos w=1u l=1u               $ one MRU, tracks the replica MR

* CEILING
* The segment count sets RF. With the switch, RF must stay below 4/gm1 + 1/gm2 at ss_cold with
* wcs resistors, 236 kOhm: twelve segments give 161 kOhm there and the switch 57 kOhm.
xrf_1 Z RF1 VSS rppd w=0.5u l=24u          $ 48 squares, 12.3 kOhm at tt
xrf_2 RF1 RF2 VSS rppd w=0.5u l=24u
xrf_3 RF2 RF3 VSS rppd w=0.5u l=24u
xrf_4 RF3 RF4 VSS rppd w=0.5u l=24u
xrf_5 RF4 RF5 VSS rppd w=0.5u l=24u
xrf_6 RF5 RF6 VSS rppd w=0.5u l=24u
xrf_7 RF6 RF7 VSS rppd w=0.5u l=24u
xrf_8 RF7 RF8 VSS rppd w=0.5u l=24u
xrf_9 RF8 RF9 VSS rppd w=0.5u l=24u
xrf_10 RF9 RF10 VSS rppd w=0.5u l=24u
xrf_11 RF10 RF11 VSS rppd w=0.5u l=24u
xrf_12 RF11 ZF VSS rppd w=0.5u l=24u
* The ceiling opens while CAL is high, as MZ does. Left connected, it would load OUT1 from the
* clamped plate, and the search would trim that load as if it were offset.
xmzs ZF CALB OUT1 VSS sg13_lv_nmos w=3u l=0.13u           $ OUT1 near 0.5 V at ss_cold; 0.3u let the margin fall to 31 deg

* REPLICA
* Placed beside M6 and MZ so that R_Z tracks gm2 across the die. The bias block feeds GZSTACK
* with 400 nA, which puts each M6R unit at M6's lowest density (1.25 uA over 12 units).
xmr_1 GZSTACK GZSTACK VZR VSS sg13_lv_nmos w=1u l=1u      $ MRU at 100 nA
xmr_2 GZSTACK GZSTACK VZR VSS sg13_lv_nmos w=1u l=1u
xmr_3 GZSTACK GZSTACK VZR VSS sg13_lv_nmos w=1u l=1u
xmr_4 GZSTACK GZSTACK VZR VSS sg13_lv_nmos w=1u l=1u
xm6r_1 VZR VZR VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ M6U at 100 nA
xm6r_2 VZR VZR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6r_3 VZR VZR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm6r_4 VZR VZR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PLATE CLAMP
* Two minimum nMOS in series and two pMOS beside them. VZR sits at 0.51 V at ss_cold, where the nMOS
* pair alone let Z follow OUT to 1.53 V. After calibration the open clamp leaks into Z, which MZ
* passes to OUT1 as an input error that calibration never sees. Z stays within 70 mV of VZR, and
* the leak is mostly the pMOS drain junctions, 13 pA or 2 uV at ff_hot (clamp_leak bench).
xmcalp1 CALB CAL VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmcaln1 CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmcalp2 CALD CALB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xmcaln2 CALD CALB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmclamp1 Z CALD CLAMP VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum, short for its high threshold when off
xmclamp2 CLAMP CALD VZR VSS sg13_lv_nmos w=0.15u l=0.13u
xmclampp1 Z CALB CLAMPP VDDA sg13_lv_pmos w=0.3u l=0.13u     $ twice the nMOS width for the hole mobility
xmclampp2 CLAMPP CALB VZR VDDA sg13_lv_pmos w=0.3u l=0.13u

.ends opamp
