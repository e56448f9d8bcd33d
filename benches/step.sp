luzsensetrim settling after 25 to 75 to 25 mV input steps

.include cells/core.spice
.include cells/sense_top.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

* shunt step with 100 ns edges through the shunt's source impedance
vshunt snsp_src 0 pwl(0 25m 20u 25m 20.1u 75m 70u 75m 70.1u 25m)
rsnsp snsp_src snsp 10

xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 sense_top
cload out 0 5p

.option method=gear reltol=1e-4
.control
save v(out)
tran 20n 120u
linearize v(out)
wrdata step_out.txt v(out)
.endc
.end
