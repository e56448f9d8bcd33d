Core open-loop gain, gain-8 loop phase margin, trim step and calibration headroom

* CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4

.include ../../cells/opamp.spice
.include ../../cells/trim_dac.spice
.include ../../cells/core.spice
.include ../../cells/feedback.spice

* BIAS STAND-IN
* Kit devices fed from bench currents with real source impedances stand in for the bias block.
.subckt standin VDDA VBP VBPC VBD VBDC VGZ VZR
xpbp VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=4u
ibp VBP 0 250n
rbp VBP 0 100meg
cbp VBP 0 2p
xpbpc VBPC VBPC VDDA VDDA sg13_lv_pmos w=1u l=8u
ibpc VBPC 0 250n
rbpc VBPC 0 100meg
xpbd1 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd2 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd3 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd4 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd5 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd6 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd7 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd8 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd9 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd10 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd11 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd12 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd13 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd14 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd15 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
xpbd16 VBD VBD VDDA VDDA sg13_lv_pmos w=1u l=8u
ibd VBD 0 16n
rbd VBD 0 10g
cbd VBD 0 2p
* The cascode diodes sit 0.2 V below VDDA, the unit VSD that VBDC must give.
vbdcs VDDA BDCSOURCE 0.2
xpbdc1 VBDC VBDC BDCSOURCE VDDA sg13_lv_pmos w=1u l=2u
xpbdc2 VBDC VBDC BDCSOURCE VDDA sg13_lv_pmos w=1u l=2u
xpbdc3 VBDC VBDC BDCSOURCE VDDA sg13_lv_pmos w=1u l=2u
xpbdc4 VBDC VBDC BDCSOURCE VDDA sg13_lv_pmos w=1u l=2u
ibdc VBDC 0 4n
rbdc VBDC 0 10g
xn6r VZR VZR 0 0 sg13_lv_nmos w=0.4u l=8u
xnr VGZ VGZ VZR 0 sg13_lv_nmos w=1u l=1u
ir VDDA VGZ 100n
rir VGZ 0 1g
.ends standin

* SUPPLIES
* Each DUT has its own supply and is powered alone for its analysis, because the operating point of
* all three at once fails to converge at ss_cold and then silently falls back to a transient one.
vdda vdda 0 {vdd}
vddol vddol 0 {vdd}
vddcl vddcl 0 {vdd}
vddhr vddhr 0 {vdd}

* TRIM CODE
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* TEMPERATURE SENSE
* A 1 ohm bench resistor with tc1 = 1 reads the simulation temperature as 26 + v(tsense).
itsense 0 tsense 1
rtsense tsense 0 1 tc1=1

* OPEN LOOP
* The inductor closes the divider loop at DC only, so the AC gain at 1 Hz is open-loop.
xbol vdda vbpol vbpcol vbdol vbdcol vgzol vzrol standin
vinol inpol 0 dc 0.05 ac 1
xol vddol 0 inpol innol outol vbpol vbpcol vbdol vbdcol vgzol vzrol 0
+ t5 t4 t3 t2 t1 t0 core
xfbol outol tapol 0 0 feedback
clol outol 0 5p
lservo tapol innol 1meg
cservo innol 0 1

* GAIN-8 LOOP
* Tian's probe breaks the loop at OUT.
xbcl vdda vbpcl vbpccl vbdcl vbdccl vgzcl vzrcl standin
vincl inpcl 0 dc 0.05
xcl vddcl 0 inpcl tapcl outcl vbpcl vbpccl vbdcl vbdccl vgzcl vzrcl 0
+ t5 t4 t3 t2 t1 t0 core
vprobe outcl loadcl dc 0 ac 0
iprobe 0 outcl dc 0 ac 0
xfbcl loadcl tapcl 0 0 feedback
clcl loadcl 0 5p

* CALIBRATION HEADROOM
* Both inputs near 0 V with CAL high and VGZ at VSS, and an ideal servo holding OUT at VDDA/2 as the null does.
xbhr vdda vbphr vbpchr vbdhr vbdchr vgzhr vzrhr standin
xhr vddhr 0 0 innhr outhr vbphr vbpchr vbdhr vbdchr 0 vzrhr vddhr
+ t5 t4 t3 t2 t1 t0 core
xfbhr outhr taphr 0 0 feedback
emid midhr 0 vddhr 0 0.5
eservo innhr 0 outhr midhr 0.125

.control
set num_threads=1
let boltz_q = 1.380649e-23/1.602176634e-19
let vdd_value = @vdda[dc]
set vdd_value = "$&vdd_value"

* OPEN-LOOP OPERATING POINT
alter vddcl dc = 0
alter vddhr dc = 0
op
let x_v = v(xol.x)
let y_v = v(xol.y)
let out1_v = v(xol.xamp.out1)
let out_v = v(outol)
let i_core_ua = -i(vddol)*1e6
let gm1_us = @n.xol.xamp.xminn.nsg13_lv_pmos[gm]*1e6
let sink_na = @n.xol.xamp.xmsinky.nsg13_lv_nmos[ids]*1e9
let cascode_na = @n.xol.xamp.xmcasy.nsg13_lv_nmos[ids]*1e9
let cascode_vds_mv = 1e3*(v(xol.xamp.out1) - v(xol.y))
let tail_vsd_mv = 1e3*(v(vddol) - v(xol.xamp.tail))
let steer5_v = v(xol.xdac.steer5)
let offset_sys_mv = 1e3*(v(innol) - v(inpol))
print x_v y_v out1_v out_v i_core_ua gm1_us
print sink_na cascode_na cascode_vds_mv tail_vsd_mv steer5_v offset_sys_mv
* The servo holds OUT at 8 times the input, so an OUT far from 0.4 V means a wrong operating point.
let op_check_mv = 1e3*abs(v(outol) - 0.4)
print op_check_mv

* TRIM STEP
* Input-referred shift per code from the servo-held offset, end to end and across mid-scale.
alter vt5 dc = 0
op
let offset_now = v(innol) - v(inpol)
set offset_code0 = "$&offset_now"
alter vt4 dc = $vdd_value
alter vt3 dc = $vdd_value
alter vt2 dc = $vdd_value
alter vt1 dc = $vdd_value
alter vt0 dc = $vdd_value
op
let offset_now = v(innol) - v(inpol)
set offset_code31 = "$&offset_now"
alter vt5 dc = $vdd_value
op
let offset_now = v(innol) - v(inpol)
set offset_code63 = "$&offset_now"
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let offset_now = v(innol) - v(inpol)
set offset_code32 = "$&offset_now"
* A set bit raises OUT, so INN rises with the code and the LSB reads positive.
let dac_lsb_in_mv = 1e3*($offset_code63 - $offset_code0)/63
let dac_midstep_lsb = ($offset_code32 - $offset_code31)/($offset_code63 - $offset_code0)*63
let trim_range_mv = 1e3*($offset_code63 - $offset_code0)
print dac_lsb_in_mv dac_midstep_lsb trim_range_mv

* OPEN-LOOP GAIN
ac dec 10 0.1 10meg
let aol = vdb(outol)
meas ac gain_db find aol at=1
meas ac ugf_hz when aol=0 fall=1
alter vinol ac = 0

* LOOP GAIN AT FIVE INPUTS
alter vddol dc = 0
alter vddcl dc = $vdd_value
foreach vin 10 20 50 80 100
  let vdc = $vin/1000
  alter vincl dc = $&vdc
  op
  let gm2 = 0
  let gdsz = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
    let gm2 = gm2 + @n.xcl.xamp.xm6_{$unit}.nsg13_lv_nmos[gm]
  end
  foreach unit 1 2
    let gdsz = gdsz + @n.xcl.xamp.xmz_{$unit}.nsg13_lv_nmos[gds]
  end
  let k_vin{$vin} = gm2/gdsz
  let gm2_us_vin{$vin} = gm2*1e6
  let out_v_vin{$vin} = v(outcl)
  let out1_v_vin{$vin} = v(xcl.xamp.out1)
  let y_v_vin{$vin} = v(xcl.y)
  let vsd_inp_mv_vin{$vin} = 1e3*(v(xcl.xamp.common) - v(xcl.y))
  print out_v_vin{$vin} out1_v_vin{$vin} y_v_vin{$vin} vsd_inp_mv_vin{$vin} gm2_us_vin{$vin} k_vin{$vin}
  let out_now = v(outcl)
  set out_vin{$vin} = "$&out_now"
  set opplot = $curplot

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 10 0.1 100meg
  set voltplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 10 0.1 100meg
  set currplot = $curplot
  alter iprobe ac = 0
  let tloop = -1/(1-1/(2*({$voltplot}.i(vprobe)*{$currplot}.v(outcl)-{$voltplot}.v(outcl)*{$currplot}.i(vprobe))+{$voltplot}.v(outcl)+{$currplot}.i(vprobe)))
  let tmag = mag(tloop)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac loop_gain_db_vin$vin find tdb at=1
  meas ac crossing_hz_vin$vin when tmag=1 fall=1
  meas ac phase_deg_vin$vin find tph at=crossing_hz_vin$vin
  let pm_deg_vin{$vin} = 180 + phase_deg_vin{$vin}
  let fc_khz_vin{$vin} = crossing_hz_vin{$vin}/1e3
  print pm_deg_vin{$vin} fc_khz_vin{$vin}
  destroy $voltplot $currplot $opplot
end

* CLOSED-LOOP GAIN
let gain_closed = ($out_vin80 - $out_vin20)/0.06
let gain_error_pct = 100*(gain_closed/8 - 1)
print gain_closed gain_error_pct

* CALIBRATION HEADROOM
alter vddcl dc = 0
alter vddhr dc = $vdd_value
op
let ut = boltz_q*(v(tsense) + 26 + 273.15)
let vsd_inn = v(xhr.xamp.common) - v(xhr.x)
let vsd_inp = v(xhr.xamp.common) - v(xhr.y)
let vsd_min_mv = 1e3*vsd_inn
if vsd_inp < vsd_inn
  let vsd_min_mv = 1e3*vsd_inp
end
let vsd_min_ut = vsd_min_mv/1e3/ut
let out_cal_v = v(outhr)
let z_clamp_mv = 1e3*(v(xhr.xamp.z) - v(vzrhr))
let offset_cal_mv = 1e3*v(innhr)
print vsd_min_mv vsd_min_ut out_cal_v z_clamp_mv offset_cal_mv
.endc
.end
