luzsensetrim open-loop gain and phase against frequency, divider and 5 pF as load

.param vin=0.05

.include cells/bias.spice
.include cells/core.spice
.include cells/feedback.spice
.include cells/cal_switch.spice
.include cells/detector.spice
.include build/bench/sense_open.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
vshunt snsp_src 0 {vin}
rsnsp snsp_src snsp 10

* DC servo as in the openloop bench
xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 out tap inn_drive sense_open
cload out 0 5p
lservo tap inn_drive 1g
cdrive inn_drive drive 1
vdrive drive 0 dc 0 ac 1

.option method=gear reltol=1e-4
.control
ac dec 20 1 10meg
* INN is the inverting input, so the gain is taken from -OUT
let gain = -v(out) / v(inn_drive)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
wrdata openloop_ac.txt gain_db phase_deg
meas ac gain_low find gain_db at=1
meas ac unity_hz when gain_db=0
.endc
.end
