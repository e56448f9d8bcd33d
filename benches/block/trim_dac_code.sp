Trim DAC differential current against code

.option method=gear reltol=1e-4
.csparam vhigh={vdd}

.include cells/trim_dac.spice
.include cells/bias.spice

* BIAS
vdda vdda 0 {vdd}
ibias 0 ibias 250n
xbias vdda 0 ibias cal vbp vbpc vbd vbdc vgz vzr gzstack bias

* X AND Y LEVEL
* A copy of the amplifier's auxiliary nMOS at its 75 nA sets the folding-node level, 0.12 to 0.30 V
* over the corners. X and Y are held there by ideal sources that also measure the currents.
xauxcopy xlevel xlevel 0 0 sg13_lv_nmos w=1u l=4u
iauxcopy vdda xlevel 75n
ex xs 0 xlevel 0 1
ey ys 0 xlevel 0 1
vx x xs 0
vy y ys 0

* DUT
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 {vdd}
xdut vdda 0 x y vbd vbdc cal t5 t4 t3 t2 t1 t0 trim_dac

.control
set num_threads=1
let ix = vector(64)
let iy = vector(64)
let steer5 = vector(64)
op
let xlevel_mv = 1e3*v(xlevel)
print xlevel_mv
destroy $curplot
setplot const

* CODE SWEEP
let n = 0
while n < 64
  let bits = n
  let b5 = floor(bits/32)
  let bits = bits - 32*b5
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  let l5 = b5*vhigh
  let l4 = b4*vhigh
  let l3 = b3*vhigh
  let l2 = b2*vhigh
  let l1 = b1*vhigh
  let l0 = b0*vhigh
  alter vt5 dc = $&l5
  alter vt4 dc = $&l4
  alter vt3 dc = $&l3
  alter vt2 dc = $&l2
  alter vt1 dc = $&l1
  alter vt0 dc = $&l0
  op
  set index = "$&n"
  let ix[$index] = i(vx)
  let iy[$index] = i(vy)
  let steer5[$index] = v(xdut.steer5)
  destroy $curplot
  setplot const
  let n = n + 1
end

* FIGURES
* Current leaves the DAC into X and Y, so the source currents read positive. The differential
* current X minus Y rises with the code, which raises OUT.
let idiff = ix - iy
let itotal = ix + iy
let i_unit_na = 1e9*(idiff[63] - idiff[0])/126
let idiff_code0_na = 1e9*idiff[0]
let idiff_code32_na = 1e9*idiff[32]
let idiff_code63_na = 1e9*idiff[63]
let step = 2*i_unit_na/1e9
let dnl_max_lsb = 0
let inl_max_lsb = 0
let n = 1
while n < 64
  let m = n - 1
  set index = "$&n"
  set previous = "$&m"
  let dnl = abs((idiff[$index] - idiff[$previous])/step - 1)
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let n = n + 1
end
let n = 0
while n < 64
  set index = "$&n"
  let inl = abs((idiff[$index] - idiff[0])/step - n)
  if inl > inl_max_lsb
    let inl_max_lsb = inl
  end
  let n = n + 1
end
let itotal_spread_pa = 1e12*(vecmax(itotal) - vecmin(itotal))
let itotal_na = 1e9*mean(itotal)
* At code 32 X gets 32 units against 31.5 on Y, so this reads 0.5 when the half unit is right.
let midscale_units = 1e9*idiff[32]/i_unit_na
let steer5_max_v = vecmax(steer5)

* HALF UNIT AFTER CALIBRATION
* With CAL low the half unit moves to X, so code 32 reads 1.5 units.
alter vt5 dc = $&vhigh
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vcal dc = 0
op
let operation_units = 1e9*(i(vx) - i(vy))/const.i_unit_na
set operation = "$&operation_units"
destroy $curplot
setplot const
let midscale_operation_units = $operation

* The search removes whatever the array leaks at code 32, so the step of the half unit when CAL
* falls is what centres the window, one unit for half an LSB.
let half_step_units = midscale_operation_units - midscale_units
print i_unit_na idiff_code0_na idiff_code32_na idiff_code63_na
print dnl_max_lsb inl_max_lsb itotal_na itotal_spread_pa midscale_units steer5_max_v
print midscale_operation_units half_step_units
.endc
.end
