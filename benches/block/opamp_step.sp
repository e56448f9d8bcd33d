Core start-up and settling in the gain-8 loop after a 25 to 75 to 25 mV input step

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

* SUPPLY
* Supplies and bench currents ramp together in 10 us, so the first 60 us also show that the core
* starts from zero.
vdda vdda 0 pwl(0 0 10u {vdd})
vddcore vddcore 0 pwl(0 0 10u {vdd})

* BIAS STAND-IN
xpbp vbp vbp vdda vdda sg13_lv_pmos w=4u l=4u
ibp vbp 0 pwl(0 0 10u 250n)
rbp vbp 0 100meg
cbp vbp 0 2p
xpbpc vbpc vbpc vdda vdda sg13_lv_pmos w=1u l=8u
ibpc vbpc 0 pwl(0 0 10u 250n)
rbpc vbpc 0 100meg
xpbd1 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd2 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd3 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd4 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd5 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd6 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd7 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd8 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd9 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd10 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd11 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd12 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd13 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd14 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd15 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
xpbd16 vbd vbd vdda vdda sg13_lv_pmos w=1u l=8u
ibd vbd 0 pwl(0 0 10u 16n)
rbd vbd 0 10g
cbd vbd 0 2p
* The cascode diodes sit 0.2 V below VDDA, the unit VSD that VBDC must give.
vbdcs vdda bdcsource 0.2
xpbdc1 vbdc vbdc bdcsource vdda sg13_lv_pmos w=1u l=2u
xpbdc2 vbdc vbdc bdcsource vdda sg13_lv_pmos w=1u l=2u
xpbdc3 vbdc vbdc bdcsource vdda sg13_lv_pmos w=1u l=2u
xpbdc4 vbdc vbdc bdcsource vdda sg13_lv_pmos w=1u l=2u
ibdc vbdc 0 pwl(0 0 10u 4n)
rbdc vbdc 0 10g
xn6r vzr vzr 0 0 sg13_lv_nmos w=0.4u l=8u
xnr vgz vgz vzr 0 sg13_lv_nmos w=1u l=1u
ir vdda vgz pwl(0 0 10u 100n)
rir vgz 0 1g

* TRIM AND CAL
* Mid-scale code and CAL low, driven from the logic supply.
vt5 t5 0 pwl(0 0 10u {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 0

* INPUT
* The shunt steps with 20 ns edges, and the 1 kOhm stands for the closed input switch.
vshunt shunt 0 pwl(0 25m 60u 25m 60.02u 75m 120u 75m 120.02u 25m)
rswitch shunt inp 1k

* DUT
xdut vddcore 0 inp tap out vbp vbpc vbd vbdc vgz vzr cal
+ t5 t4 t3 t2 t1 t0 core
xfb out tap 0 0 feedback
cload out 0 5p

.control
set num_threads=1
save v(out) v(inp)
tran 10n 180u

* START-UP
meas tran out_started avg v(out) from=55u to=60u

* SETTLED LEVELS
meas tran out_high avg v(out) from=115u to=120u
meas tran out_low avg v(out) from=175u to=180u
let startup_error_mv = 1e3*(out_started - out_low)
print startup_error_mv
let err_rise = abs(v(out) - out_high)
let err_fall = abs(v(out) - out_low)

* LAST EXIT FROM THE 0.4 MV BAND
* A failed measure keeps an old value, so both are cleared first and a missing crossing prints -1.
let t_rise = 0
let t_fall = 0
meas tran t_rise when err_rise=0.4m cross=last from=60u to=120u
meas tran t_fall when err_fall=0.4m cross=last from=120u to=180u
let settle_rise_us = (t_rise - 60u)*1e6
let settle_fall_us = (t_fall - 120u)*1e6
if t_rise = 0
  let settle_rise_us = -1
end
if t_fall = 0
  let settle_fall_us = -1
end
let settle_us = settle_rise_us
if settle_fall_us > settle_rise_us
  let settle_us = settle_fall_us
end
let step_mv = (out_high - out_low)*1e3
print step_mv settle_rise_us settle_fall_us settle_us
.endc
.end
