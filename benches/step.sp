luzsensetrim settling after 25 to 75 to 25 mV and 10 to 60 to 10 mV input steps

.include cells/core.spice
.include cells/sense_top.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

* SHUNT STEPS with 100 ns edges through the shunt's source impedance
* The low step starts at the bottom of the input range, where OUT sits at 80 mV and MZ is largest.
* The move from 25 to 10 mV at 120 us is not measured.
vshunt snsp_src 0 pwl(0 25m 20u 25m 20.1u 75m 70u 75m 70.1u 25m
+ 120u 25m 120.1u 10m 170u 10m 170.1u 60m 220u 60m 220.1u 10m)
rsnsp snsp_src snsp 10

xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 sense_top
cload out 0 5p

.option method=gear reltol=1e-4
.control
save v(out)
tran 20n 270u
linearize v(out)
wrdata step_out.txt v(out)
.endc
.end
