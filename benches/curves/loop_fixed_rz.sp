luzsensetrim gain-8 loop with MZ, its ceiling and switch replaced by a fixed rppd chain, Tian's double injection at OUT

.param vin=0.05
.param ibias=250n

.include cells/trim_dac.spice
.include build/bench/sense_fixed_rz.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias {ibias}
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
* The default transient operating point stops after 10 us, too soon at nA bias and -40 C, and a
* sample whose gmin and source stepping had failed kept OUT 0.15 V off. 1 ms lets it settle.
optran 1 1 1 1u 1m 0
op
echo "vout_dc = $&v(out)"
echo "vsnsp_dc = $&v(snsp)"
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
