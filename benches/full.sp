luzsensetrim whole circuit: power-up, raw offset, calibration, trimmed offset, gain and power

.param vsnsn=0
.param en_rise=95u
.param ibias_on=2u
.param clock_stop=1.1475m

.include cells/core.spice
.include cells/sense_top.spice
.include benches/cal_logic.spice

* SUPPLIES, 0 to their corner value over 10 us. The ramp has a point every 100 ns up to 20 us,
* which holds ngspice's step there while the bias starts (tools/supply_ramp.py says why).
.include benches/supply_ramp.spice

* BIAS CURRENT, 250 nA with its source impedance
ibias 0 ibias pwl(0 0 {ibias_on} 0 {ibias_on+2u} 250n)
rbias ibias 0 100meg
cbias ibias 0 2p

* SHUNT, 20 mV then 80 mV before and after calibration, 50 mV for power
vshunt snsp_src snsn_src pwl(0 20m 55u 20m 55.1u 80m 96u 80m 96.1u 20m
+ 1.185m 20m 1.1851m 80m 1.26m 80m 1.2601m 50m)
vground snsn_src 0 {vsnsn}
rsnsp snsp_src snsp 10
rsnsn snsn_src snsn 10

* CLOCK AND ENABLE through 1 kOhm and 1 pF, 20 ns edges
vclock clock_gen 0 pulse(0 {vddd} 0 20n 20n 4.98u 10u)
bclock clock_src 0 v = v(clock_gen) * (time < clock_stop ? 1 : 0)
rclock clock_src clk 1k
cclock clk 0 1p
venable en_src 0 pwl(0 0 {en_rise} 0 {en_rise+20n} {vddd})
renable en_src en 1k
cenable en 0 1p

* DEVICE UNDER TEST
xdut vdda 0 snsp snsn ibias out det cal det_en trim5 trim4 trim3 trim2 trim1 trim0 sense_top
cload out 0 5p
xlogic vddd 0 clk en det trim5 trim4 trim3 trim2 trim1 trim0 cal det_en done sat cal_logic

* The relaxed reltol gave the same figures as 1e-4 to seven digits at tt, in 49 s of CPU against
* 81 s (measured before the VZR buffer and the cascode caps; a tt run now takes 42 s). Loosening
* trtol as well (xtrtol=3 or 7) saved a further tenth but lost the step in 14 of 60 mismatch runs.
.option method=gear reltol=1e-3
.control
save v(out) v(snsp) v(snsn) v(en_src) v(done) v(sat) v(cal) i(vdda) v(vdda) v(vddd)
+ v(xdut.xcore.z) v(xdut.xcore.common) v(xdut.xcore.x) v(xdut.xcore.y)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1u 1.35m
let out_rel = v(out) - v(snsn)
let vin_rel = v(snsp) - v(snsn)

* RAW OFFSET, trim at mid-scale
meas tran out_low_raw avg out_rel from=40u to=50u
meas tran vin_low_raw avg vin_rel from=40u to=50u
meas tran out_high_raw avg out_rel from=85u to=95u
meas tran vin_high_raw avg vin_rel from=85u to=95u
meas tran out_low_raw_pp pp out_rel from=40u to=50u
meas tran out_high_raw_pp pp out_rel from=85u to=95u

* CALIBRATION
let enable_level = v(en_src) / (v(vddd) + 1e-3)
let done_level = v(done) / (v(vddd) + 1e-3)
let sat_level = v(sat) / (v(vddd) + 1e-3)
let code = (v(trim5) gt v(vddd)/2)*32 + (v(trim4) gt v(vddd)/2)*16 + (v(trim3) gt v(vddd)/2)*8
+ + (v(trim2) gt v(vddd)/2)*4 + (v(trim1) gt v(vddd)/2)*2 + (v(trim0) gt v(vddd)/2)
meas tran enable_time when enable_level=0.5 rise=1
meas tran done_time when done_level=0.5 rise=1 td=90u
meas tran sat_final find sat_level at=1.34m
meas tran trim_code find code at=1.34m

* CALIBRATION HEADROOM AND PLATE
* The last decision ends with the code within a bit of the null, so OUT sits near the detector
* threshold and both inputs on SNSN, which is the state whose offset the trim removes.
let vsd_x = v(xdut.xcore.common) - v(xdut.xcore.x)
let vsd_y = v(xdut.xcore.common) - v(xdut.xcore.y)
meas tran vsd_x_cal find vsd_x at=1.075m
meas tran vsd_y_cal find vsd_y at=1.075m
meas tran plate_max max v(xdut.xcore.z) from=125u to=1.075m
meas tran plate_min min v(xdut.xcore.z) from=125u to=1.075m
meas tran vdda_cal avg v(vdda) from=125u to=1.075m

* TRIMMED OFFSET AND GAIN
meas tran out_low avg out_rel from=1.16m to=1.18m
meas tran vin_low avg vin_rel from=1.16m to=1.18m
meas tran out_high avg out_rel from=1.235m to=1.255m
meas tran vin_high avg vin_rel from=1.235m to=1.255m

* PEAK-TO-PEAK OF OUT in the trimmed and power windows, so that a part in a limit cycle cannot pass on
* its average
meas tran out_low_pp pp out_rel from=1.16m to=1.18m
meas tran out_high_pp pp out_rel from=1.235m to=1.255m
meas tran out_power_pp pp out_rel from=1.30m to=1.35m

* POWER, clock stopped, 50 mV
meas tran supply_current avg i(vdda) from=1.30m to=1.35m
meas tran supply_voltage avg v(vdda) from=1.30m to=1.35m
let power_uw = -supply_current * supply_voltage * 1e6
echo "power_uw = $&power_uw"
.endc
.end
