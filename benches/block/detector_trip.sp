detector trip point, current and delay
.include cells/detector.spice
.option method=gear reltol=1e-4

vhalf half 0 {vdd/2}
vddd vddd 0 {vddd}
vlow low 0 0
vhigh high 0 {vdd}

* ENABLED, OUT SWEPT
vdda vdda 0 {vdd}
vout out 0 0.6
xon vdda 0 out det high detector
cdet det 0 5f
xbufon detbuf det vddd 0 sg13g2_buf_1

* DISABLED, SAME OUT
vddoff vddoff 0 {vdd}
xoff vddoff 0 out detoff low detector
cdetoff detoff 0 5f
xbufoff detoffbuf detoff vddd 0 sg13g2_buf_1

* TRANSIENT
* OUT comes from the open-loop amplifier, about 0.5 MOhm into the 5 pF ADC load.
vddtr vddtr 0 {vdd}
vdrive drive 0 pwl(0 0.9 10u 0.9 10.02u 0.3 30u 0.3 30.02u 0.9 62u 0.9)
rdrive drive outtr 500k
couttr outtr 0 5p
venable entr 0 pwl(0 0 1u 0 1.02u {vdd} 50u {vdd} 50.02u 0)
xtran vddtr 0 outtr dettr entr detector
cdettr dettr 0 5f
xbuftr dettrbuf dettr vddd 0 sg13g2_buf_1

.control
set num_threads=1
op
set supply = $&v(vdda)
dc vout 0 $supply 1m
let vsupply = v(vdda)[0]
let idd = -i(vdda)
let iddoff = -i(vddoff)
meas dc trip when v(det)=v(half) cross=1
meas dc trip_first when v(xon.mid)=v(out) cross=1
meas dc peak max idd
meas dc offpeak max iddoff
meas dc detoffmax max v(detoff)
let det_vm_v = trip
let det_vm_ratio = trip/vsupply
let det_vm_first_v = trip_first
let det_idd_peak_ua = peak*1e6
let det_idd_out_low_ua = idd[0]*1e6
let det_idd_out_high_ua = idd[length(idd)-1]*1e6
let det_off_idd_na = offpeak*1e9
let det_off_max_mv = detoffmax*1e3
set trip = $&trip
print det_vm_v det_vm_ratio det_vm_first_v det_idd_peak_ua det_idd_out_low_ua det_idd_out_high_ua det_off_idd_na det_off_max_mv

alter vout dc = $trip
op
let det_idd_vm_ua = -i(vdda)*1e6
print det_idd_vm_ua

save v(outtr) v(dettr) v(half) i(vddtr)
tran 10n 62u
meas tran enabled when v(dettr)=v(half) rise=1 from=1u
meas tran out_fall when v(outtr)=$trip fall=1 from=10u
meas tran fell when v(dettr)=v(half) fall=1 from=10u
meas tran out_rise when v(outtr)=$trip rise=1 from=30u
meas tran rose when v(dettr)=v(half) rise=1 from=30u
meas tran idleavg avg i(vddtr) from=56u to=62u
meas tran detidle max v(dettr) from=56u to=62u
let det_enable_ns = (enabled-1.01u)*1e9
let det_delay_fall_ns = (fell-out_fall)*1e9
let det_delay_rise_ns = (rose-out_rise)*1e9
let det_idle_na = -idleavg*1e9
let det_idle_mv = detidle*1e3
print det_enable_ns det_delay_fall_ns det_delay_rise_ns det_idle_na det_idle_mv
.endc
.end
