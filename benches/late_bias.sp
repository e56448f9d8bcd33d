luzsensetrim whole circuit: enable before IBIAS flows, saturated search, retry after EN toggles

.param vsnsn=0
.param en_rise=50u
.param ibias_on=1.1m
.param en_fall=1.2m
.param en_retry=1.25m
.param clock_stop=2.3075m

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

* SHUNT, 20 mV then 80 mV after the second calibration
vshunt snsp_src snsn_src pwl(0 20m 2.36m 20m 2.361m 80m)
vground snsn_src 0 {vsnsn}
rsnsp snsp_src snsp 10
rsnsn snsn_src snsn 10

* CLOCK AND ENABLE through 1 kOhm and 1 pF, 20 ns edges
vclock clock_gen 0 pulse(0 {vddd} 0 20n 20n 4.98u 10u)
bclock clock_src 0 v = v(clock_gen) * (time < clock_stop ? 1 : 0)
rclock clock_src clk 1k
cclock clk 0 1p
venable en_src 0 pwl(0 0 {en_rise} 0 {en_rise+20n} {vddd} {en_fall} {vddd} {en_fall+20n} 0
+ {en_retry} 0 {en_retry+20n} {vddd})
renable en_src en 1k
cenable en 0 1p

* DEVICE UNDER TEST
xdut vdda 0 snsp snsn ibias out det cal det_en trim5 trim4 trim3 trim2 trim1 trim0 sense_top
cload out 0 5p
xlogic vddd 0 clk en det trim5 trim4 trim3 trim2 trim1 trim0 cal det_en done sat cal_logic

* This run keeps reltol at 1e-4. With reltol 1e-3 and trtol relaxed (xtrtol=3), ngspice lost the
* step at the IBIAS pin during the second search.
.option method=gear reltol=1e-4
.control
save v(out) v(snsp) v(snsn) v(en_src) v(done) v(sat) v(vddd)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1u 2.45m
let out_rel = v(out) - v(snsn)
let vin_rel = v(snsp) - v(snsn)

let done_level = v(done) / (v(vddd) + 1e-3)
let sat_level = v(sat) / (v(vddd) + 1e-3)
let code = (v(trim5) gt v(vddd)/2)*32 + (v(trim4) gt v(vddd)/2)*16 + (v(trim3) gt v(vddd)/2)*8
+ + (v(trim2) gt v(vddd)/2)*4 + (v(trim1) gt v(vddd)/2)*2 + (v(trim0) gt v(vddd)/2)

* FIRST SEARCH, amplifier unbiased
meas tran first_done find done_level at=1.15m
meas tran first_sat find sat_level at=1.15m
meas tran first_code find code at=1.15m

* RETRY, biased
meas tran retry_done find done_level at=2.34m
meas tran retry_sat find sat_level at=2.34m
meas tran retry_code find code at=2.34m
meas tran out_low avg out_rel from=2.34m to=2.36m
meas tran vin_low avg vin_rel from=2.34m to=2.36m
meas tran out_high avg out_rel from=2.43m to=2.45m
meas tran vin_high avg vin_rel from=2.43m to=2.45m
meas tran out_low_pp pp out_rel from=2.34m to=2.36m
meas tran out_high_pp pp out_rel from=2.43m to=2.45m
.endc
.end
