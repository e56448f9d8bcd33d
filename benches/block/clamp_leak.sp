Open plate clamp leak after calibration and the input offset that it leaves

* The figures are device currents, which an extracted netlist renumbers, so the bench runs on
* the schematic copy of the core that the trim-transfer bench uses, with its input gate joined.
.include cells/trim_dac.spice
.include build/bench/sense_trim.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

* SHUNT
vshunt snsp_src 0 0.02
rsnsp snsp_src snsp 10

* In operation, trim at mid-scale, detector off
xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 inp inp sense_trim
cload out 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1

* The plate Z reaches OUT1 at DC only through MZ and through the ceiling and its switch, so
* the drain currents of MZ and of the switch carry what the off clamp and the junctions at Z
* leak into OUT1. It is drawn from OUT1, which is the same as moving INP up by that current
* over gm of one input device.
op
let vout_20 = v(out)
let clamp_20 = @n.xdut.xcore.xamp.xmclamp1.nsg13_lv_nmos[ide] + @n.xdut.xcore.xamp.xmclampp1.nsg13_lv_pmos[ide]
let pull_20 = -(@n.xdut.xcore.xamp.xmz_1.nsg13_lv_nmos[ide] + @n.xdut.xcore.xamp.xmzs.nsg13_lv_nmos[ide])
let gm1_20 = @n.xdut.xcore.xamp.xminp.nsg13_lv_pmos[gm]
let z_minus_vzr_20 = v(xdut.xcore.z) - v(xdut.vzr)

alter vshunt dc = 0.08
op
let vout_80 = v(out)
let clamp_80 = @n.xdut.xcore.xamp.xmclamp1.nsg13_lv_nmos[ide] + @n.xdut.xcore.xamp.xmclampp1.nsg13_lv_pmos[ide]
let pull_80 = -(@n.xdut.xcore.xamp.xmz_1.nsg13_lv_nmos[ide] + @n.xdut.xcore.xamp.xmzs.nsg13_lv_nmos[ide])
let gm1_80 = @n.xdut.xcore.xamp.xminp.nsg13_lv_pmos[gm]
let z_minus_vzr_80 = v(xdut.xcore.z) - v(xdut.vzr)

* OFFSET
* Intercept of the line through the two outputs that the leak alone would give, as the full
* bench takes its offset.
let error_20 = op1.pull_20 / op1.gm1_20
let error_80 = pull_80 / gm1_80
let out_20 = 8 * (0.02 + error_20)
let out_80 = 8 * (0.08 + error_80)
let slope = (out_80 - out_20) / 0.06
let intercept = 0.02 - out_20 / slope

let clamp_20_pa = op1.clamp_20 * 1e12
let clamp_80_pa = clamp_80 * 1e12
let plate_pull_20_pa = op1.pull_20 * 1e12
let plate_pull_80_pa = pull_80 * 1e12
let z_minus_vzr_20_mv = op1.z_minus_vzr_20 * 1e3
let z_minus_vzr_80_mv = z_minus_vzr_80 * 1e3
let clamp_offset_uv = abs(intercept) * 1e6
echo "vout_20 = $&op1.vout_20"
echo "vout_80 = $&vout_80"
echo "z_minus_vzr_20_mv = $&z_minus_vzr_20_mv"
echo "z_minus_vzr_80_mv = $&z_minus_vzr_80_mv"
echo "clamp_20_pa = $&clamp_20_pa"
echo "clamp_80_pa = $&clamp_80_pa"
echo "plate_pull_20_pa = $&plate_pull_20_pa"
echo "plate_pull_80_pa = $&plate_pull_80_pa"
echo "clamp_offset_uv = $&clamp_offset_uv"
.endc
.end
