luzsensetrim open-loop gain across the input range, divider and 5 pF as load

.param vin=0.05

* The core's own configuration lists only core, so the deck brings the other blocks.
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

* The servo closes the loop through 1 GH at DC and opens it above a few
* millihertz, so the divider still loads OUT while INN is driven alone.
xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 out tap inn_drive sense_open
cload out 0 5p
lservo tap inn_drive 1g
cdrive inn_drive drive 1
vdrive drive 0 dc 0 ac 1

.option method=gear reltol=1e-4
.control
op
echo "vout_dc = $&v(out)"
ac dec 10 1 10meg
let gain = mag(v(out) / v(inn_drive))
meas ac gain_low find gain at=1
let gain_db = db(gain_low)
echo "gain_db = $&gain_db"
.endc
.end
