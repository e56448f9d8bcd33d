luzsensetrim trim transfer: offset source at the INP device, calibrations across three code edges

.include cells/trim_dac.spice
.include build/bench/sense_trim.spice

* SUPPLIES AND BIAS
* The run starts from the operating point with EN low. Power-up is the full bench's case.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

* SHUNT, 20 mV, then 80 mV from 1.11 ms in every 1.2 ms slot
vshunt snsp_src 0 pulse(20m 80m 1.11m 100n 100n 85u 1.2m)
rsnsp snsp_src snsp 10
rsnsn snsn 0 10

* ENABLE, one calibration a slot
venable en_src 0 pulse(0 {vddd} 20u 20n 20n 1.17m 1.2m)
renable en_src en 1k
cenable en 0 1p

* OFFSET SOURCE in series with the gate of the INP device
voffset inp_gate inp dc 0

* DEVICE UNDER TEST
xdut vdda 0 snsp snsn ibias out det cal det_en trim5 trim4 trim3 trim2 trim1 trim0 inp inp_gate
+ sense_trim
cload out 0 5p

* CONTROLLER
* cal_sar as in benches/cal_logic.spice, but clocked by a digital oscillator, so that clock edges
* through the kit buffer do not cut the analog time step through a run of 21 calibrations.
xlogic vddd 0 en det logic5 logic4 logic3 logic2 logic1 logic0 logic_cal logic_det_en done sat
+ cal_logic_clocked
.subckt cal_logic_clocked VDDD VSS EN DET TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DET_EN DONE SAT
xbuf_en en_cell EN VDDD VSS sg13g2_buf_1
xbuf_det det_cell DET VDDD VSS sg13g2_buf_1
xcw_en en_cell VSS cparasitic c=5f
xcw_det det_cell VSS cparasitic c=5f
aadc [det_cell en_cell] [det_d en_d] logic_in
.model logic_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=1n fall_delay=1n
vclock_control clock_control 0 0
aclock clock_control clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
asar [det_d en_d clk_d] [sat_d done_d deten_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so"
adac [sat_d done_d deten_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [SAT DONE DET_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
.ends

* FORCED CODE
* With force at 1 the code comes from the sources below, with CAL and DET_EN high, for the nulls.
vforce force 0 dc 0
vforce5 force5 0 dc 0
vforce4 force4 0 dc 0
vforce3 force3 0 dc 0
vforce2 force2 0 dc 0
vforce1 force1 0 dc 0
vforce0 force0 0 dc 0
btrim5 trim5 0 v = v(force) > 0.5 ? v(force5) * v(vddd) : v(logic5)
btrim4 trim4 0 v = v(force) > 0.5 ? v(force4) * v(vddd) : v(logic4)
btrim3 trim3 0 v = v(force) > 0.5 ? v(force3) * v(vddd) : v(logic3)
btrim2 trim2 0 v = v(force) > 0.5 ? v(force2) * v(vddd) : v(logic2)
btrim1 trim1 0 v = v(force) > 0.5 ? v(force1) * v(vddd) : v(logic1)
btrim0 trim0 0 v = v(force) > 0.5 ? v(force0) * v(vddd) : v(logic0)
bcal cal 0 v = v(force) > 0.5 ? v(vddd) : v(logic_cal)
bdet_en det_en 0 v = v(force) > 0.5 ? v(vddd) : v(logic_det_en)

* reltol 1e-3 lost the step in the third calibration at ss_cold with the 1 uA first stage, as in the
* full bench. The static sweeps near a trip at ff_hot need more Newton iterations than the default.
.option method=gear reltol=1e-4 itl1=500 itl2=500
.control
set num_threads=1
save v(out) v(snsn) v(snsp) v(inp) v(inp_gate) v(det) v(done) v(vddd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let edges = vector(3) + 33
let edge_count = 3
let weights = 2 ^ (5 - vector(6))
let width_lsb = 0.75
let steps = 7
let slot = 1.2m

* STATIC NULLS
* Each edge code is forced with CAL high, and the offset source is swept to where DET trips.
* The fine sweep starts where the coarse one did, because at ff_hot an operating point within
* a few hundred uV of the trip did not converge.
* Values cross from one plot to the next as strings, and every vector of the script lives in
* the const plot.
let nulls = vector(edge_count)
alter vforce dc = 1
let edge = 0
while edge < edge_count
  let bits = edges[edge]
  let bit = 5
  while bit >= 0
    let level = floor(bits / weights[5 - bit])
    let bits = bits - level * weights[5 - bit]
    alter vforce{$&bit} dc = $&level
    let bit = bit - 1
  end
  dc voffset -2m 2m 20u
  let trip = v(vddd)[0] / 2
  meas dc coarse when v(det)=$&trip
  let to = coarse + 40u
  dc voffset -2m $&to 1u
  let trip = v(vddd)[0] / 2
  meas dc fine when v(det)=$&trip
  set null = "$&fine"
  setplot const
  destroy all
  let nulls[edge] = $null
  let code = edges[edge]
  echo "null $&code $null"
  let edge = edge + 1
end
alter vforce dc = 0
let lsb_static = (nulls[0] - nulls[edge_count - 1]) / (edge_count - 1)
let half_width = width_lsb * lsb_static

* CALIBRATIONS
* Each edge is found by bisection on the calibrated code, one calibration a slot. The run stops
* after every slot, so that the next offset can follow from the code just found. The offset
* source moves only while EN is low.
let slots = edge_count * steps
let index = 1
while index <= slots
  let stop_time = index * slot - 5u
  stop when time = $&stop_time
  let index = index + 1
end
let low = nulls[0] - half_width
let high = nulls[0] + half_width
let offset = (low + high) / 2
alter voffset dc = $&offset
let index = 0
while index < slots
  if index = 0
    let run_time = slots * slot
    tran 1u $&run_time
    set run_plot = $curplot
  else
    resume
    setplot $run_plot
  end
  let start = const.index * const.slot
  let read_time = start + 1.18m
  let low_from = start + 1.08m
  let low_to = start + 1.10m
  let high_from = start + 1.15m
  let high_to = start + 1.17m
  let code_now = (v(trim5) gt 0.6)*32 + (v(trim4) gt 0.6)*16 + (v(trim3) gt 0.6)*8
  + + (v(trim2) gt 0.6)*4 + (v(trim1) gt 0.6)*2 + (v(trim0) gt 0.6)
  meas tran trim_code find code_now at=$&read_time
  meas tran done_level find v(done) at=$&read_time
  let applied_now = v(inp_gate) - v(inp)
  meas tran applied avg applied_now from=$&low_from to=$&high_to
  meas tran out_low avg v(out) from=$&low_from to=$&low_to
  meas tran snsn_low avg v(snsn) from=$&low_from to=$&low_to
  meas tran snsp_low avg v(snsp) from=$&low_from to=$&low_to
  meas tran out_high avg v(out) from=$&high_from to=$&high_to
  meas tran snsn_high avg v(snsn) from=$&high_from to=$&high_to
  meas tran snsp_high avg v(snsp) from=$&high_from to=$&high_to
  meas tran out_low_pp pp v(out) from=$&low_from to=$&low_to
  meas tran out_high_pp pp v(out) from=$&high_from to=$&high_to
  let done_now = done_level / v(vddd)[0]
  set code = "$&trim_code"
  echo "calibration $&applied $&trim_code $&done_now $&out_low $&snsn_low $&snsp_low $&out_high $&snsn_high $&snsp_high"
  echo "swing $&out_low_pp $&out_high_pp"
  setplot const

  let edge = floor(index / steps)
  if $code >= edges[edge]
    let low = offset
  else
    let high = offset
  end
  let index = index + 1
  if index < slots
    if floor(index / steps) > edge
      let edge = edge + 1
      let low = nulls[edge] - half_width
      let high = nulls[edge] + half_width
    end
    let offset = (low + high) / 2
    alter voffset dc = $&offset
  end
end
.endc
.end
