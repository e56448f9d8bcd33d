# luzsensetrim

luzsensetrim is a micropower low-side current-sense amplifier for a battery power-management chip, on IHP SG13G2 with sg13_lv devices. It amplifies a 10 to 100 mV shunt voltage by 8 into a 5 pF ADC sampling load, and trims its own input offset at power-up with a 6-bit current DAC under successive-approximation control. It runs from 1.08 to 1.32 V over -40 to 105 C.

```
 SNSP --[S1]--+                                +------------------ OUT --> 5 pF ADC load
              +-- INP --+                      |
 SNSN --[S2]--+         |   core: opamp        +--[S5]-- detector --> DET --> cal_sar
                        +-- + trim_dac --------+            ^                  |
 TAP  --[S3]--+         |   (MZ + Cc)          |            DET_EN             | TRIM[5:0], CAL,
              +-- INN --+        ^             |                               | DET_EN, DONE, SAT
 SNSN --[S4]--+                  | TRIM[5:0]   +-- 7R -- TAP -- R -- SNSN      |
                                 +---------------------------------------------+
 IBIAS (250 nA) --> bias: cascoded mirrors, DAC unit bias, replica feed --> tail, M7, DAC, replica
```

A two-stage Miller op-amp (pMOS input pair, NMOS common-source second stage) is closed in a non-inverting gain of 8 by eight rppd units. Its compensation is a 2.4 pF cap_cmim in series with a triode nMOS, MZ, whose gate comes from a replica of the second stage, so R_Z stays a fixed multiple of 1/gm2 and the nulling zero stays in the left half-plane at every corner and input. At the bottom of the input range the minimum-length second stage lifts its input above the replica level and MZ alone would run away, so a fixed rppd ceiling in parallel with MZ caps R_Z and with it the loop gain above the nulling zero (`doc/loop_mismatch.rst`). The first stage runs at 1 uA, 500 nA a side, with large input, sink and mirror devices for the noise stretch. During calibration S2 and S4 short both inputs to SNSN, the loop opens, MZ and the ceiling are turned off and the free plate of Cc is held at the replica level. The controller then sets one trim bit at a time and reads the output through a two-inverter detector. Each of the six decisions begins with two clock cycles in closed loop (CAL low), so every trial starts from the linear operating point and not from the rail that the last trial left OUT at. The DAC unit is 1 nA, scaled with the tail current. Its half unit sits on Y while CAL is high and on X afterwards, which lifts OUT by half an LSB once the search has ended on the largest code below the null, so the trimmed offset lies within half an LSB either side of zero.

## Results

The core (op-amp with MZ, Cc and its replica, and the trim DAC) is drawn, and the
sign-off configuration simulates it from its extracted netlist (Magic, capacitance only)
with the other blocks as schematics. Every figure below comes from `make check` in
`.ci/run` on a clean clone of commit 06a2c04, that is `signoff run` on
`signoff/luzsensetrim.toml` and `signoff/core.toml`, at tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C), with 20 fixed-seed mismatch samples a corner on the rows
that name samples. The figure is the worst over corners, inputs and samples, with the range
in brackets. The Source column says what was simulated. The local_loop, clamp_leak and
trim_transfer benches break or probe the op-amp inside copies of the core that our
generators write from the schematic. The model row compares the model with the whole
circuit on the extracted core (`doc/model.rst`). The same table is in `doc/datasheet.rst`,
both written by `tools/results_table.py` from the run's spec tables.

<!-- results table: written by tools/results_table.py -->
| Row | Limit | Figure, worst (range) | Where | Status | Source |
|---|---|---|---|---|---|
| Input offset after calibration, magnitude, at the calibration temperature (offset) | at most 1000 | 102.72 uV (0.06 to 102.72) | ff_hot sample 19 | met | extracted core |
| Input offset after calibration, stretch goal (offset_stretch) | at most 400 | 102.72 uV (0.06 to 102.72) | ff_hot sample 19 | met, stretch | extracted core |
| Input offset before calibration (trim code at mid-scale), magnitude, reported (offset_untrimmed) | no limit | 140.41 uV (7.35 to 482.14) | tt sample 1 | reported, stretch | extracted core |
| Clock cycles from enable to DONE (done_cycles) | at most 112 | 102.5 cycles | tt sample 1 | met | extracted core |
| Gain after calibration, slope between 20 and 80 mV inputs (gain) | at least 7.92, at most 8.08 | 8.0242 V/V (7.9792 to 8.0242) | tt sample 15 | met | extracted core |
| Gain after calibration at the typical corner, no mismatch (gain_tt) | at least 7.92, at most 8.08 | 7.9995 V/V | tt | met | extracted core |
| Analog supply power at 50 mV input after calibration, clock stopped (power) | at most 10 | 5.5362 uW | tt | met | extracted core |
| Phase margin of the gain-8 loop with 5 pF load, by loop-gain injection (phase_margin) | at least 60 | 71.82 deg (71.82 to 88.78) | ff_hot vin=0.1 | met | extracted core |
| Open-loop DC gain over the 10 to 100 mV input range, loaded by the feedback network and 5 pF (dc_gain) | at least 70 | 83.915 dB (83.915 to 102.7) | ff_hot vin=0.01 | met | extracted core |
| Settling to 0.1% after a 50 mV input step, worst of rising and falling (settling) | at most 25 | 11.04 us (9.52 to 11.04) | ss_cold | met | extracted core |
| Input-referred noise density at 1 kHz, from .noise in the gain-8 loop (noise) | at most 120 | 114.76 nV/rtHz (86.329 to 114.76) | ff_hot | met, stretch | extracted core |
| Largest output difference between model and transistors at 20 and 80 mV inputs, same trim code (model_agreement) | at most 1000 | 268.63 uV (40.561 to 268.63) | ff_hot | met | model against extracted core |
| Failed checks of the self-checking calibration-logic testbench (logic_bench) | at most 0 | 0 checks | tt | met | RTL, Icarus |
| Outputs unknown after reset in Icarus (logic_reset) | at most 0 | 0 outputs | tt | met | RTL, Icarus |
| Detailed-routing violations of the calibration logic in the stock flow (flow_routing) | at most 0 | 0 violations | tt | met | routed logic, OpenROAD |
| Worst setup or hold slack at the slow corner with 5% derate (flow_slack_slow) | at least 0 | 0.371 ns | tt | met | routed logic, OpenROAD |
| Worst setup or hold slack at the fast corner with 5% derate (flow_slack_fast) | at least 0 | 0.128 ns | tt | met | routed logic, OpenROAD |
| Least source-drain voltage of the input devices at the end of calibration, both inputs on SNSN (headroom_ut) | at least 4 | 5.02 U_T (5.02 to 8.44) | ff_hot sample 4 | met | extracted core |
| Distance of the free plate of Cc from the nearer rail during calibration (plate_headroom) | at least 0 | 184.5 mV (184.5 to 403.3) | ff_hot sample 13 | met | extracted core |
| Peak-to-peak of OUT in each window whose average gives the offset, gain or power, so that an oscillating part cannot pass (out_pp) | at most 400 | 2.8 uV (0.01 to 2.8) | ss_cold sample 19 | met | extracted core |
| Settling to 0.1% after a 10 to 60 to 10 mV input step, worst of rising and falling (low_step_settling) | at most 25 | 11.04 us (10.2 to 11.04) | ss_cold | met | extracted core |
| Largest overshoot at OUT past the settled value, over the four edges of both steps, reported (step_overshoot) | no limit | 43.797 mV (26.459 to 54.63) | tt | reported, stretch | extracted core |
| R_Z gm2 from the operating point, so the nulling zero stays in the left half-plane (nulling_ratio) | at least 1.5 | 2.358 V/V (2.358 to 11.415) | ff_hot vin=0.1 | met | extracted core |
| Least phase margin over every unity crossing of the loop gain, with mismatch, at 10 mV input and at 100 mV where it is least (phase_margin_mismatch) | at least 60 | 70.67 deg (70.67 to 92.11) | ff_hot vin=0.1 sample 8 | met | extracted core |
| R_Z gm2 with mismatch at 100 mV input, where R_Z is least (nulling_ratio_mismatch) | at least 1.5 | 1.934 V/V (1.934 to 6.54) | ff_hot vin=0.1 sample 8 | met | extracted core |
| Loop gain where the nulling zero flattens it, gm1 (R_Z - 1/gm2) / 8, with mismatch at 10 mV input, where R_Z is largest (loop_plateau) | at most 0.5 | 0.3683 V/V (0.1007 to 0.3683) | ss_cold vin=0.01 sample 9 | met | extracted core |
| Phase margin of each regulated cascode's auxiliary loop, in operation at 50 mV and with CAL high (local_loop_margin) | at least 60 | 70.85 deg (70.85 to 74.73) | ff_hot cal=0 | met | schematic copy |
| Input offset that the open plate clamp leaves after calibration, from its leak at 20 and 80 mV input (clamp_leak_offset) | at most 20 | 0.94985 uV (0.82587 to 0.94985) | ff_hot sample 13 | met | schematic copy |
| Widest distance of a calibrated code edge from its static null, so no decision is left to settling (trim_unsure_zone) | at most 0.1 | 0.012 LSB | tt | met | schematic copy |
| Peak-to-peak of OUT in the windows that give each trim-transfer calibration's residual (trim_transfer_out_pp) | at most 400 | 0.021 uV (0.017 to 0.021) | ff_hot | met | schematic copy |
| Input offset after calibration with SNSN 10 mV above VSS, OUT measured against SNSN (offset_snsn) | at most 1000 | 20.77 uV | tt vsnsn=0.01 | met | extracted core |
| EN raised before IBIAS flows: DONE and SAT both high (3) after the first search (late_bias_saturates) | at least 3, at most 3 | 3 flags | tt | met | extracted core |
| After IBIAS flows and EN is toggled: DONE high and SAT low (1) (late_bias_retry) | at least 1, at most 1 | 1 flags | tt | met | extracted core |
| Input offset after the retried calibration (late_bias_offset) | at most 1000 | 20.72 uV | tt | met | extracted core |
| Peak-to-peak of OUT in the windows that give the retried offset (late_bias_out_pp) | at most 400 | 0.013 uV | tt | met | extracted core |
| Open-loop DC gain of the drawn core over the 10 to 100 mV input range, fed by the bias block and loaded by the feedback network and 5 pF (core_dc_gain) | at least 70 | 83.915 dB (83.915 to 102.7) | ff_hot vin=0.01 | met | extracted core |
<!-- end of results table -->

Both configurations ended in `SIGNOFF PASS`, and the faults check caught every planted
fault: the inverted detector sense (292 failed checks), the DAC bit with another bit's
finger count (10890 uV of model disagreement at ff_hot), MZ of another unit (R_Z gm2 of 1.0
at ff_hot and 100 mV) and the wrong tie strips (DRC). The run of commit 5dc85f7 before it
gave the same figures, except that its clamp_leak bench still probed the second MZ unit that
the second pass removed.

The noise stretch row is met at every corner (86.3 to 114.8 nV/rtHz, extracted core). Design failures
met on the way are in `doc/failures.rst`, the design reviews in `doc/design_review.rst`,
the crossing runs in `doc/crossings.rst`, the 100-sample mismatch runs in
`doc/mismatch.rst`, the calibration yield in `doc/yield.rst`, the flow in `doc/flow.rst`
and the layout in `doc/layout.rst`.

### Trim window

The trim_transfer bench cuts the gate of the INP device from INP
(`tools/trim_transfer_netlist.py` writes that copy of `sense_top`) and puts a voltage
source between them. With the code forced and CAL high, a DC sweep of the source finds
the static null of codes 33, 34 and 35, where DET trips. The bench then runs seven
calibrations at each of those code edges, bisecting the source on the calibrated code,
and takes the trimmed offset after each from the outputs at 20 and 80 mV. The LSB is the
spacing of the nulls. The unsure zone of an edge spans its static null and the two
offsets that bracket the calibrated edge. From the run of `make check` above:

| Corner | LSB | Trimmed offset, least to greatest | Window width | Widest unsure zone |
|---|---|---|---|---|
| tt | 131.5 uV | -73.9 to +57.1 uV | 0.996 LSB | 1.54 uV, 0.012 LSB |
| ss_cold | 102.5 uV | -61.6 to +39.6 uV | 0.987 LSB | 1.20 uV, 0.012 LSB |
| ff_hot | 189.5 uV | -114.7 to +74.3 uV | 0.997 LSB | 2.22 uV, 0.012 LSB |

Every edge now falls within the last bisection step, so 0.012 LSB is the bench's
resolution and the zone is at most that. With the first circuit's 1 nA unit and fixed
half unit the trimmed offset ran from -10 to +290 uV at tt with an LSB of 269 uV, and
with each decision starting from where the last one left OUT the unsure zone was
0.29 LSB (`doc/failures.rst`).

### Run time

`.ci/run` on a clean clone of commit 06a2c04 took 43.6 minutes on this machine's 8 cores
and 277 minutes of CPU (`/usr/bin/time` around it). The table sums, for each bench, the time
from each run's command line to the close of its log (`tools/run_times.py` over
`build/signoff/`). For its first quarter hour another comparison run shared the cores, so
these minutes exceed the CPU time of the runs somewhat.

| Bench | Runs | Run minutes | Rows |
|---|---|---|---|
| full | 62 | 273.5 | offset, offset_stretch, offset_untrimmed, done_cycles, gain, gain_tt, power, headroom_ut, plate_headroom, out_pp, offset_snsn |
| trim_transfer | 3 | 16.8 | trim_unsure_zone, trim_transfer_out_pp |
| loop | 129 | 13.1 | phase_margin, nulling_ratio, phase_margin_mismatch, nulling_ratio_mismatch, loop_plateau |
| late_bias | 1 | 5.9 | late_bias_saturates, late_bias_retry, late_bias_offset, late_bias_out_pp |
| step | 3 | 2.3 | settling, low_step_settling, step_overshoot |
| flow | 1 | 1.3 | flow_routing, flow_slack_slow, flow_slack_fast |
| model | 3 | 1.0 | model_agreement |
| core_openloop (`signoff/core.toml`) | 9 | 0.8 | core_dc_gain |
| openloop | 9 | 0.6 | dc_gain |
| clamp_leak | 20 | 0.6 | clamp_leak_offset |
| local_loop | 6 | 0.4 | local_loop_margin |
| noise | 3 | 0.1 | noise |
| logic, reset | 2 | 0.1 | logic_bench, logic_reset |
| faults (both configurations) | 17 | 3.1 | the four planted faults, each rerunning its row |

The rows added in the second pass cost the 120 mismatch runs of the loop bench (about 12
run minutes) and the longer step bench. The full bench now runs at reltol 1e-4, because the
1 uA first stage lost the step at 1e-3 (`doc/failures.rst`), and it is nearly all of the
run: about 4.4 minutes a run on the extracted core. The run before the second pass took 44
minutes and 293 minutes of CPU on a busier machine. The whole run therefore misses the
specification's aim of 30 minutes on 8 cores, and on a 2-core machine its 277 CPU-minutes
would pass CI's 120-minute limit. The lever recorded so far is the merged netlist of the
core (`doc/layout.rst`, `make merged`), which ran the full bench in less than half the CPU
with the same figures, and it is not yet the sign-off netlist. This is listed in
`signoff/pending` as `ci_time`.

## Layout

The drawn core is written by `layout/core.py` with gdstk (`make layout`,
`build/gds/core.gds`) and judged in its own configuration, `signoff/core.toml`, which
runs DRC in the kit's KLayout deck, LVS, extraction and the row core_dc_gain at every
corner on the extracted core. `make rules` measures LU.b and the wide-metal spacings with
our own script. The drawing, the matching and the figures of the extracted core are in
`doc/layout.rst`.

![core layout](doc/core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | Logic supply, equal to VDDA in value |
| VSS | ground | |
| SNSP | input | Shunt high side, 10 to 100 mV above SNSN |
| SNSN | input | Shunt ground side, Kelvin-connected. OUT is referred to this pin |
| IBIAS | input | 250 nA into the IP |
| CLK | input | 100 kHz calibration clock, may stop after DONE |
| EN | input | Asynchronous. Low clears the controller and sets the trim to mid-scale, high starts one calibration. Must be low while the supplies ramp and rise only once IBIAS flows |
| OUT | output | SNSN + 8 (SNSP - SNSN), into a 5 pF sampling load. The ADC must sample OUT against SNSN, not VSS |
| DONE | output | High from the end of calibration until EN falls |
| SAT | output | High with DONE when the search ended at code 0 or 63. The system can retry by toggling EN |

Note that the feedback divider returns to SNSN. With SNSN 10 mV above VSS, an ADC sampling against VSS would read 10 mV more at OUT, 1.25 mV at the input, which calibration cannot remove.

## Set-up and checks

Two commands do all set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make` | builds the calibration logic for d_cosim and runs the whole circuit (full bench) at the typical corner without mismatch, printing its figures |
| `make check` | installs the Python packages of `requirements.txt`, builds everything, runs the unit tests (`pytest`), draws the core and measures LU.b and the wide-metal spacings on it (`make rules`), then `signoff run` on `signoff/luzsensetrim.toml` and `signoff/core.toml` |
| `make png` | redraws `doc/core_layout.png` from the GDS with KLayout's Python (`$PYTHON_EXE`) |

CI runs `.ci/run`, which checks that the tools are present, calls `make check` (which installs the Python packages in `requirements.txt`) and prints `signoff/pending`.

The project needs the `signoff` command, which is this project's sign-off. It runs every bench at the typical, slow-cold and fast-hot corners (with fixed-seed mismatch samples where matching matters) and holds each figure to the specification's limits in `signoff/luzsensetrim.limits.toml`. It also plants the four faults of `tests/faults/` in copies of the project and checks that each is caught: the inverted detector sense in the logic (logic_bench), a DAC bit of another bit's finger count in the schematic (model_agreement), MZ built of another unit than MR (nulling_ratio), and tie strips of the wrong kind in the layout (DRC, in `signoff/core.toml`). Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with d_cosim, Verilator with g++, Icarus Verilog (the logic testbench and reset test), the IHP SG13G2 kit in `$PDK_ROOT`, OpenROAD-flow-scripts at `$FLOW_HOME` with its Yosys and OpenROAD (the `flow` bench), Python 3 with numpy, pytest, gdstk and matplotlib, KLayout, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction; KLayout's Python module also draws `make png`), and `signoff`.

Longer records run outside CI, and their results are in `doc/`:

| Command | Record |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`) |
| `make mismatch` | the whole circuit with 100 mismatch samples a corner (`doc/mismatch.rst`) |
| `make yield` | the model bench with 30 mismatch samples a corner, then the model's calibration yield over 10,000 parts a corner (`doc/yield.rst`) |
| `make curves` | the datasheet's curves (`doc/*.png`), after `make mismatch`, `make yield` and `make compare` |
| `make fixed_sweep` | the loop bench on the schematic with MZ replaced by fixed rppd chains of several lengths, to pick the best (`doc/nulling_comparison.rst`) |
| `make compare` | the tracking MZ against that fixed resistor on the schematic, with mismatch, IBIAS of 200 to 300 nA and at the crossings, and the phase-margin curve (`doc/nulling_comparison.rst`) |
| `make flow` | the calibration logic through the OpenROAD flow alone (`doc/flow.rst`) |
| `make gmid` | the gm/ID tables for sizing |
| `make merged` | Magic's netlist of the core with each device's fingers merged, for trial runs (`doc/layout.rst`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `sense_top` |
| `rtl/` | `cal_sar.sv` and its single-vector wrapper for d_cosim |
| `benches/` | the sign-off benches (plain ngspice decks), their post-processing, the model's decks in `model/`, the curve decks in `curves/`, and `block/` benches for each cell |
| `luzsensetrim/` | the measurements that the benches' post scripts use |
| `sizing/` | the gm/ID sweep deck and its plot |
| `layout/` | `core.py`, the gdstk script that draws the core |
| `tools/` | `open_loop_netlist.py`, which writes the loop benches' copy of `sense_top` with its loop broken, `trim_transfer_netlist.py`, which writes the trim-transfer bench's copy with the gate of the INP device cut from INP, `local_loop_netlist.py`, which writes the copies with one regulated cascode's loop broken, `fixed_nulling_netlist.py`, which writes the copy with MZ, its ceiling and switch replaced by a chain of a given number of rppd segments, `nulling_compare.py`, which tabulates the worst loop figures of both, `subcircuits.py`, which the generators share, `supply_ramp.py`, which writes `benches/supply_ramp.spice`, `layout_rules.py`, which measures LU.b and the wide-metal spacings on a GDS, `merge_fingers.py`, which merges the fingers of Magic's netlist (`make merged`), `run_times.py`, which sums the run minutes of each bench, `layout_png.py`, which draws the layout's picture, `logic_bench.py`, which runs the logic testbench and reset test, `curves.py`, which draws the datasheet's curves, and `results_table.py`, which writes the results table |
| `model/` | the Python model of offset, trim, gain and noise, its command bench and the calibration-yield sweep (`doc/model.rst`) |
| `tb/` | the self-checking testbench of `cal_sar` and its Icarus reset test |
| `flow/` | the OpenROAD flow script, its configuration, constraints and per-corner timing |
| `curves/` | the configurations of the datasheet's curve runs (`make curves`) and of the nulling-resistor comparison (`make compare`) |
| `tests/` | unit tests, with their own decks in `tests/cases/` and the planted faults in `tests/faults/` |
| `crossings/` | the configuration of the crossing runs (`make crossings`), which includes the project's own |
| `doc/` | the datasheet, design review, design failures, model, layout and flow notes, and recorded runs (crossings, mismatch, yield) |
