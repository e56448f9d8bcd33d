luzsensetrim gain-8 loop, phase margin by Tian's double injection at OUT

.param vin=0.05

.include cells/core.spice
.include build/bench/sense_open.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
vshunt snsp_src 0 {vin}
rsnsp snsp_src snsp 10

* trim at mid-scale, loop closed, detector off
xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 out_amp tap tap sense_open
cload out 0 5p

* INJECTION, series source from the amplifier to its load, current into the load side
vinject out out_amp dc 0 ac 1
iinject 0 out dc 0 ac 0

.option method=gear reltol=1e-4
.control
op
echo "vout_dc = $&v(out)"

* NULLING RATIO, R_Z gm2 from the operating point
let gm2 = @n.xdut.xcore.xamp.xm6_1.nsg13_lv_nmos[gm]
let unit = 2
repeat 11
  let gm2 = gm2 + @n.xdut.xcore.xamp.xm6_{$&unit}.nsg13_lv_nmos[gm]
  let unit = unit + 1
end
let gz = @n.xdut.xcore.xamp.xmz_1.nsg13_lv_nmos[gds] + @n.xdut.xcore.xamp.xmz_2.nsg13_lv_nmos[gds]
let k = gm2 / gz
let gm2_us = gm2 * 1e6
echo "gm2_us = $&gm2_us"
echo "k = $&k"
ac dec 40 10 100meg
let vx_voltage = v(out)
let ix_voltage = i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
let vx_current = v(out)
let ix_current = i(vinject)
wrdata loop_ac.txt real(ac1.vx_voltage) imag(ac1.vx_voltage) real(ac1.ix_voltage) imag(ac1.ix_voltage)
+ real(vx_current) imag(vx_current) real(ix_current) imag(ix_current)
.endc
.end
