luzsensetrim regulated-cascode loops, loop gain by Tian's double injection at each cascode gate

.param cal=0
.param vin=0.05

.include cells/trim_dac.spice
.include build/bench/sense_local.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcal cal 0 {cal*vddd}

* SHUNT
* In operation the loop is closed at 50 mV. With CAL high the switches short both inputs to
* SNSN and OUT rests at a rail, as it does for most of each decision.
vshunt snsp_src 0 {vin}
rsnsp snsp_src snsp 10

* X SIDE, trim at mid-scale
* Each copy has its own bench current. With one shared source both ran at half bias.
ibiasx 0 ibiasx 250n
rbiasx ibiasx 0 100meg
cbiasx ibiasx 0 2p
xdutx vdda 0 snsp 0 ibiasx outx detx cal cal vddd 0 0 0 0 0 drivex gatex sense_local_x
cloadx outx 0 5p
vinjectx gatex drivex dc 0 ac 1
iinjectx 0 gatex dc 0 ac 0

* Y SIDE
ibiasy 0 ibiasy 250n
rbiasy ibiasy 0 100meg
cbiasy ibiasy 0 2p
xduty vdda 0 snsp 0 ibiasy outy dety cal cal vddd 0 0 0 0 0 drivey gatey sense_local_y
cloady outy 0 5p
vinjecty gatey drivey dc 0 ac 1
iinjecty 0 gatey dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
echo "outx_dc = $&v(outx)"
echo "outy_dc = $&v(outy)"
echo "vcx_dc = $&v(drivex)"
echo "vcy_dc = $&v(drivey)"
ac dec 40 100 1g
let vx_voltage_x = v(gatex)
let ix_voltage_x = i(vinjectx)
let vx_voltage_y = v(gatey)
let ix_voltage_y = i(vinjecty)
alter @vinjectx[acmag] = 0
alter @iinjectx[acmag] = 1
alter @vinjecty[acmag] = 0
alter @iinjecty[acmag] = 1
ac dec 40 100 1g
let vx_current_x = v(gatex)
let ix_current_x = i(vinjectx)
let vx_current_y = v(gatey)
let ix_current_y = i(vinjecty)
wrdata local_x.txt real(ac1.vx_voltage_x) imag(ac1.vx_voltage_x) real(ac1.ix_voltage_x)
+ imag(ac1.ix_voltage_x) real(vx_current_x) imag(vx_current_x) real(ix_current_x) imag(ix_current_x)
wrdata local_y.txt real(ac1.vx_voltage_y) imag(ac1.vx_voltage_y) real(ac1.ix_voltage_y)
+ imag(ac1.ix_voltage_y) real(vx_current_y) imag(vx_current_y) real(ix_current_y) imag(ix_current_y)
.endc
.end
