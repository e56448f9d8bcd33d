feedback network ratio, resistance and noise
.include cells/feedback.spice
.option method=gear reltol=1e-4

* RATIO AND RESISTANCE
vout out 0 0.8
vsnsn snsn 0 0
xdut out tap snsn 0 feedback

* GROUND DROP ON SNSN
vouts outs 0 0.805
vsnsns snsns 0 5m
xdrop outs taps snsns 0 feedback

* NOISE WITHOUT AND WITH CURRENT
vquiet outq 0 0 ac 1
xquiet outq tapq 0 0 feedback
vbiased outb 0 0.8 ac 1
xbiased outb tapb 0 0 feedback

btemp tempc 0 v=temper

.control
set num_threads=1

op
let current = -i(vout)
let r_lower = v(tap)/current
let r_upper = (v(out)-v(tap))/current
let fb_unit_kohm = r_lower/1e3
let fb_upper_ratio = r_upper/(7*r_lower)
let fb_total_kohm = v(out)/current/1e3
let fb_tap_kohm = r_lower*r_upper/(r_lower+r_upper)/1e3
let fb_gain_op = v(out)/v(tap)
let fb_gain_drop = (v(outs)-v(snsns))/(v(taps)-v(snsns))
let kelvin = v(tempc)+273.15
let fb_noise_thermal_nv = sqrt(4*1.380649e-23*kelvin*fb_tap_kohm*1e3)*1e9
print fb_unit_kohm fb_upper_ratio fb_total_kohm fb_tap_kohm fb_gain_op fb_gain_drop fb_noise_thermal_nv

* Gain as the full bench sees it, the slope between OUT = 0.16 V and 0.64 V.
dc vout 0.16 0.64 0.48
let fb_gain_slope = (v(out)[1]-v(out)[0])/(v(tap)[1]-v(tap)[0])
let fb_gain_low = v(out)[0]/v(tap)[0]
let fb_gain_high = v(out)[1]/v(tap)[1]
print fb_gain_slope fb_gain_low fb_gain_high

* Thermal noise alone must match 4kT R_tap, and the biased divider adds the rppd flicker.
noise v(tapq) vquiet lin 2 1e3 1e5
noise v(tapb) vbiased lin 2 1e3 1e5
let fb_noise_1k_nv = noise1.onoise_spectrum[0]*1e9
let fb_noise_100k_nv = noise1.onoise_spectrum[1]*1e9
let fb_noise_ratio_1k = fb_noise_1k_nv/op1.fb_noise_thermal_nv
let fb_noise_biased_1k_nv = noise3.onoise_spectrum[0]*1e9
let fb_noise_biased_100k_nv = noise3.onoise_spectrum[1]*1e9
print fb_noise_1k_nv fb_noise_100k_nv fb_noise_ratio_1k fb_noise_biased_1k_nv fb_noise_biased_100k_nv
.endc
.end
