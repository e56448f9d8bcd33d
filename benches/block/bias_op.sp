Bias block operating point, start-up and DAC unit load

.include cells/bias.spice
.option method=gear reltol=1e-4 noinit

* SUPPLIES
* The operating points use the DC values. The start-up transient ramps both supplies in 10 us.
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vdd_load vdd_load 0 dc {vdd} pwl(0 0 10u {vdd})
vcal cal 0 dc 0

* BENCH CURRENT
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

xbias vdda 0 ibias cal vbp vbpc vbd vbdc vgz vzr gzstack bias

* REPLICA STACK
* The core holds the replica that the feed and the CAL gating serve: four MR units over four
* M6R units, as in the op-amp.
xmr1 gzstack gzstack vzr 0 sg13_lv_nmos w=1u l=1u
xmr2 gzstack gzstack vzr 0 sg13_lv_nmos w=1u l=1u
xmr3 gzstack gzstack vzr 0 sg13_lv_nmos w=1u l=1u
xmr4 gzstack gzstack vzr 0 sg13_lv_nmos w=1u l=1u
xm6r1 vzr vzr 0 0 sg13_lv_nmos w=0.3u l=0.13u
xm6r2 vzr vzr 0 0 sg13_lv_nmos w=0.3u l=0.13u
xm6r3 vzr vzr 0 0 sg13_lv_nmos w=0.3u l=0.13u
xm6r4 vzr vzr 0 0 sg13_lv_nmos w=0.3u l=0.13u

* VBP AND VBPC LOAD
xpload psource vbp vdd_load vdd_load sg13_lv_pmos w=4u l=4u
xpcascode pdrain vbpc psource vdd_load sg13_lv_pmos w=4u l=1u
vpdrain pdrain 0 0.6

* VBD AND VBDC LOAD
xdload dsource vbd vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdcascode ddrain vbdc dsource vdd_load sg13_lv_pmos w=1u l=2u
vddrain ddrain 0 0.3

* DAC ARRAY
* 64 cascoded units load the two lines as the trim DAC does. The meters read their gate leakage.
vbd_meter vbd vbd_array 0
vbdc_meter vbdc vbdc_array 0
cwire_vbd vbd_array 0 20f
cwire_vbdc vbdc_array 0 20f
vdacdrain dacdrain 0 0.3
xdu1 dsrc1 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc1 dacdrain vbdc_array dsrc1 vdd_load sg13_lv_pmos w=1u l=2u
xdu2 dsrc2 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc2 dacdrain vbdc_array dsrc2 vdd_load sg13_lv_pmos w=1u l=2u
xdu3 dsrc3 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc3 dacdrain vbdc_array dsrc3 vdd_load sg13_lv_pmos w=1u l=2u
xdu4 dsrc4 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc4 dacdrain vbdc_array dsrc4 vdd_load sg13_lv_pmos w=1u l=2u
xdu5 dsrc5 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc5 dacdrain vbdc_array dsrc5 vdd_load sg13_lv_pmos w=1u l=2u
xdu6 dsrc6 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc6 dacdrain vbdc_array dsrc6 vdd_load sg13_lv_pmos w=1u l=2u
xdu7 dsrc7 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc7 dacdrain vbdc_array dsrc7 vdd_load sg13_lv_pmos w=1u l=2u
xdu8 dsrc8 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc8 dacdrain vbdc_array dsrc8 vdd_load sg13_lv_pmos w=1u l=2u
xdu9 dsrc9 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc9 dacdrain vbdc_array dsrc9 vdd_load sg13_lv_pmos w=1u l=2u
xdu10 dsrc10 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc10 dacdrain vbdc_array dsrc10 vdd_load sg13_lv_pmos w=1u l=2u
xdu11 dsrc11 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc11 dacdrain vbdc_array dsrc11 vdd_load sg13_lv_pmos w=1u l=2u
xdu12 dsrc12 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc12 dacdrain vbdc_array dsrc12 vdd_load sg13_lv_pmos w=1u l=2u
xdu13 dsrc13 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc13 dacdrain vbdc_array dsrc13 vdd_load sg13_lv_pmos w=1u l=2u
xdu14 dsrc14 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc14 dacdrain vbdc_array dsrc14 vdd_load sg13_lv_pmos w=1u l=2u
xdu15 dsrc15 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc15 dacdrain vbdc_array dsrc15 vdd_load sg13_lv_pmos w=1u l=2u
xdu16 dsrc16 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc16 dacdrain vbdc_array dsrc16 vdd_load sg13_lv_pmos w=1u l=2u
xdu17 dsrc17 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc17 dacdrain vbdc_array dsrc17 vdd_load sg13_lv_pmos w=1u l=2u
xdu18 dsrc18 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc18 dacdrain vbdc_array dsrc18 vdd_load sg13_lv_pmos w=1u l=2u
xdu19 dsrc19 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc19 dacdrain vbdc_array dsrc19 vdd_load sg13_lv_pmos w=1u l=2u
xdu20 dsrc20 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc20 dacdrain vbdc_array dsrc20 vdd_load sg13_lv_pmos w=1u l=2u
xdu21 dsrc21 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc21 dacdrain vbdc_array dsrc21 vdd_load sg13_lv_pmos w=1u l=2u
xdu22 dsrc22 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc22 dacdrain vbdc_array dsrc22 vdd_load sg13_lv_pmos w=1u l=2u
xdu23 dsrc23 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc23 dacdrain vbdc_array dsrc23 vdd_load sg13_lv_pmos w=1u l=2u
xdu24 dsrc24 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc24 dacdrain vbdc_array dsrc24 vdd_load sg13_lv_pmos w=1u l=2u
xdu25 dsrc25 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc25 dacdrain vbdc_array dsrc25 vdd_load sg13_lv_pmos w=1u l=2u
xdu26 dsrc26 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc26 dacdrain vbdc_array dsrc26 vdd_load sg13_lv_pmos w=1u l=2u
xdu27 dsrc27 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc27 dacdrain vbdc_array dsrc27 vdd_load sg13_lv_pmos w=1u l=2u
xdu28 dsrc28 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc28 dacdrain vbdc_array dsrc28 vdd_load sg13_lv_pmos w=1u l=2u
xdu29 dsrc29 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc29 dacdrain vbdc_array dsrc29 vdd_load sg13_lv_pmos w=1u l=2u
xdu30 dsrc30 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc30 dacdrain vbdc_array dsrc30 vdd_load sg13_lv_pmos w=1u l=2u
xdu31 dsrc31 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc31 dacdrain vbdc_array dsrc31 vdd_load sg13_lv_pmos w=1u l=2u
xdu32 dsrc32 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc32 dacdrain vbdc_array dsrc32 vdd_load sg13_lv_pmos w=1u l=2u
xdu33 dsrc33 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc33 dacdrain vbdc_array dsrc33 vdd_load sg13_lv_pmos w=1u l=2u
xdu34 dsrc34 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc34 dacdrain vbdc_array dsrc34 vdd_load sg13_lv_pmos w=1u l=2u
xdu35 dsrc35 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc35 dacdrain vbdc_array dsrc35 vdd_load sg13_lv_pmos w=1u l=2u
xdu36 dsrc36 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc36 dacdrain vbdc_array dsrc36 vdd_load sg13_lv_pmos w=1u l=2u
xdu37 dsrc37 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc37 dacdrain vbdc_array dsrc37 vdd_load sg13_lv_pmos w=1u l=2u
xdu38 dsrc38 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc38 dacdrain vbdc_array dsrc38 vdd_load sg13_lv_pmos w=1u l=2u
xdu39 dsrc39 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc39 dacdrain vbdc_array dsrc39 vdd_load sg13_lv_pmos w=1u l=2u
xdu40 dsrc40 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc40 dacdrain vbdc_array dsrc40 vdd_load sg13_lv_pmos w=1u l=2u
xdu41 dsrc41 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc41 dacdrain vbdc_array dsrc41 vdd_load sg13_lv_pmos w=1u l=2u
xdu42 dsrc42 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc42 dacdrain vbdc_array dsrc42 vdd_load sg13_lv_pmos w=1u l=2u
xdu43 dsrc43 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc43 dacdrain vbdc_array dsrc43 vdd_load sg13_lv_pmos w=1u l=2u
xdu44 dsrc44 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc44 dacdrain vbdc_array dsrc44 vdd_load sg13_lv_pmos w=1u l=2u
xdu45 dsrc45 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc45 dacdrain vbdc_array dsrc45 vdd_load sg13_lv_pmos w=1u l=2u
xdu46 dsrc46 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc46 dacdrain vbdc_array dsrc46 vdd_load sg13_lv_pmos w=1u l=2u
xdu47 dsrc47 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc47 dacdrain vbdc_array dsrc47 vdd_load sg13_lv_pmos w=1u l=2u
xdu48 dsrc48 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc48 dacdrain vbdc_array dsrc48 vdd_load sg13_lv_pmos w=1u l=2u
xdu49 dsrc49 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc49 dacdrain vbdc_array dsrc49 vdd_load sg13_lv_pmos w=1u l=2u
xdu50 dsrc50 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc50 dacdrain vbdc_array dsrc50 vdd_load sg13_lv_pmos w=1u l=2u
xdu51 dsrc51 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc51 dacdrain vbdc_array dsrc51 vdd_load sg13_lv_pmos w=1u l=2u
xdu52 dsrc52 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc52 dacdrain vbdc_array dsrc52 vdd_load sg13_lv_pmos w=1u l=2u
xdu53 dsrc53 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc53 dacdrain vbdc_array dsrc53 vdd_load sg13_lv_pmos w=1u l=2u
xdu54 dsrc54 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc54 dacdrain vbdc_array dsrc54 vdd_load sg13_lv_pmos w=1u l=2u
xdu55 dsrc55 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc55 dacdrain vbdc_array dsrc55 vdd_load sg13_lv_pmos w=1u l=2u
xdu56 dsrc56 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc56 dacdrain vbdc_array dsrc56 vdd_load sg13_lv_pmos w=1u l=2u
xdu57 dsrc57 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc57 dacdrain vbdc_array dsrc57 vdd_load sg13_lv_pmos w=1u l=2u
xdu58 dsrc58 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc58 dacdrain vbdc_array dsrc58 vdd_load sg13_lv_pmos w=1u l=2u
xdu59 dsrc59 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc59 dacdrain vbdc_array dsrc59 vdd_load sg13_lv_pmos w=1u l=2u
xdu60 dsrc60 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc60 dacdrain vbdc_array dsrc60 vdd_load sg13_lv_pmos w=1u l=2u
xdu61 dsrc61 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc61 dacdrain vbdc_array dsrc61 vdd_load sg13_lv_pmos w=1u l=2u
xdu62 dsrc62 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc62 dacdrain vbdc_array dsrc62 vdd_load sg13_lv_pmos w=1u l=2u
xdu63 dsrc63 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc63 dacdrain vbdc_array dsrc63 vdd_load sg13_lv_pmos w=1u l=2u
xdu64 dsrc64 vbd_array vdd_load vdd_load sg13_lv_pmos w=1u l=8u
xdc64 dacdrain vbdc_array dsrc64 vdd_load sg13_lv_pmos w=1u l=2u

* NULLING RESISTOR
* The two MRU units of MZ with the source held at the replica level and the drain 10 mV above it.
ezsource zsource 0 vzr 0 1
vzdrain zdrain zsource 0.01
xz1 zdrain vgz zsource 0 sg13_lv_nmos w=1u l=1u
xz2 zdrain vgz zsource 0 sg13_lv_nmos w=1u l=1u

.control
set num_threads=1

* CAL LOW
op
let i_vbp_load = i(vpdrain)
let vsd_vbp_load = v(vdd_load) - v(psource)
let i_vbd_load = i(vddrain)
let i_vbd_load_channel = @n.xdload.nsg13_lv_pmos[ids]
let vsd_vbd_load = v(vdd_load) - v(dsource)
let i_dac_array = i(vdacdrain)
let i_dac_unit_mean = i_dac_array / 64
let i_vbd_gate_leak = i(vbd_meter)
let i_vbdc_gate_leak = i(vbdc_meter)
let vgz_minus_vzr = v(vgz) - v(vzr)
let i_vdda = -i(vdda)
let i_replica = @n.xbias.xmpr.nsg13_lv_pmos[ids]
let vsd_replica_feed = v(vdda) - v(gzstack)
let r_z = 0.01 / (-i(vzdrain))
let v_ibias = v(ibias)
print i_vbp_load vsd_vbp_load i_vbd_load i_vbd_load_channel vsd_vbd_load
print i_dac_array i_dac_unit_mean i_vbd_gate_leak i_vbdc_gate_leak
print vbp vbpc vbd vbdc vgz vzr vgz_minus_vzr v_ibias
print i_vdda i_replica vsd_replica_feed r_z
let vbp_op = v(vbp)
let vbd_op = v(vbd)
let vbdc_op = v(vbdc)
let array_op = i(vdacdrain)
set vbp_op_value = "$&vbp_op"
set vbd_op_value = "$&vbd_op"
set vbdc_op_value = "$&vbdc_op"
set array_op_value = "$&array_op"

* CAL HIGH
let supply = v(vdda)
alter vcal dc = $&supply
op
let vgz_cal_high = v(vgz)
let vzr_cal_high = v(vzr)
let i_vdda_cal_high = -i(vdda)
print vgz_cal_high vzr_cal_high i_vdda_cal_high

* DAC DRAIN RANGE
alter vcal dc = 0
dc vddrain 0.1 0.65 0.05
meas dc i_vbd_load_drain_low find i(vddrain) at=0.1
meas dc i_vbd_load_drain_high find i(vddrain) at=0.6

* START-UP
* Settling is the last time a signal lies outside its band around the operating point.
tran 20n 60u
meas tran startup_i_vbp_load find i(vpdrain) at=60u
meas tran startup_vbp find v(vbp) at=60u
meas tran startup_vbd find v(vbd) at=60u
meas tran startup_vbdc find v(vbdc) at=60u
meas tran startup_vgz find v(vgz) at=60u
meas tran startup_vzr find v(vzr) at=60u
let startup_vbp_error = startup_vbp - $vbp_op_value
let startup_vbd_error = startup_vbd - $vbd_op_value
let startup_vbdc_error = startup_vbdc - $vbdc_op_value
let array_error = abs(i(vdacdrain) / $array_op_value - 1)
let vbp_error = abs(v(vbp) - $vbp_op_value)
let vbdc_error = abs(v(vbdc) - $vbdc_op_value)
let settle_dac_array = vecmax(time * (array_error gt 0.01))
let settle_vbp = vecmax(time * (vbp_error gt 1m))
let settle_vbdc = vecmax(time * (vbdc_error gt 2m))
print startup_vbp_error startup_vbd_error startup_vbdc_error
print settle_dac_array settle_vbp settle_vbdc
.endc
.end
