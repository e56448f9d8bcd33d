luzsensetrim trim transfer, input offset in operation against the forced trim code

.include cells/core.spice
.include cells/sense_top.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
vshunt snsp_src 0 20m
rsnsp snsp_src snsp 10

* CODE PINS, CAL low, detector off
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdda 0 snsp 0 ibias out det 0 0 trim5 trim4 trim3 trim2 trim1 trim0 sense_top
cload out 0 5p

.option method=gear reltol=1e-4
.control
op
set level = "$&v(vddd)"
* one line a code into trim_curve.txt: code, input offset (uV), gain
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  let weight = 32
  foreach pin vt5 vt4 vt3 vt2 vt1 vt0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let weight = weight / 2
    let pin_level = bit * $level
    alter $pin dc = $&pin_level
  end
  alter vshunt dc = 0.02
  op
  set out_low = "$&v(out)"
  set vin_low = "$&v(snsp)"
  alter vshunt dc = 0.08
  op
  let slope = (v(out) - $out_low) / (v(snsp) - $vin_low)
  let offset_uv = 1e6 * ($vin_low - $out_low / slope)
  echo "$code $&offset_uv $&slope" >> trim_curve.txt
  if $code = 0
    set offset_zero = "$&offset_uv"
  end
  if $code = 32
    echo "offset_mid_uv = $&offset_uv"
  end
end
let lsb_uv = ($offset_zero - offset_uv) / 63
echo "lsb_uv = $&lsb_uv"
.endc
.end
