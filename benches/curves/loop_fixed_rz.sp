luzsensetrim gain-8 loop with MZ replaced by a fixed resistor of its typical value, Tian's double injection at OUT

.param vin=0.05

.include cells/trim_dac.spice
.include build/bench/sense_fixed_rz.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
vshunt snsp_src 0 {vin}
rsnsp snsp_src snsp 10

* trim at mid-scale, loop closed, detector off
xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 out_amp tap tap sense_open_fixed_rz
cload out 0 5p

* CC REFERENCE, as in the loop bench
xccref ccref 0 cap_cmim w=40.3u l=40.3u
vccref ccref 0 dc 0 ac 1

* INJECTION
vinject out out_amp dc 0 ac 1
iinject 0 out dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
echo "vout_dc = $&v(out)"
ac dec 40 10 100meg
let vx_voltage = v(out)
let ix_voltage = i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
let vx_current = v(out)
let ix_current = i(vinject)
let v_out1 = v(xdut.xcore.out1)
let v_z = v(xdut.xcore.z)
let i_ccref = -i(vccref)
wrdata loop_ac.txt real(ac1.vx_voltage) imag(ac1.vx_voltage) real(ac1.ix_voltage) imag(ac1.ix_voltage)
+ real(vx_current) imag(vx_current) real(ix_current) imag(ix_current)
+ real(v_out1) imag(v_out1) real(v_z) imag(v_z) real(i_ccref) imag(i_ccref)
.endc
.end
