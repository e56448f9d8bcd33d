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

A two-stage Miller op-amp (pMOS input pair, NMOS common-source second stage) is closed in a non-inverting gain of 8 by eight rppd units. Its compensation is a cap_cmim in series with a triode nMOS, MZ, whose gate comes from a replica of the second stage, so R_Z stays a fixed multiple of 1/gm2 and the nulling zero stays in the left half-plane at every corner and input. During calibration S2 and S4 short both inputs to SNSN, the loop opens, MZ is turned off and the free plate of Cc is held at the replica level. The controller then sets one trim bit at a time and reads the output through a two-inverter detector. Each of the six decisions begins with two clock cycles in closed loop (CAL low), so every trial starts from the linear operating point and not from the rail that the last trial left OUT at. The DAC unit is 0.5 nA. Its half unit sits on Y while CAL is high and on X afterwards, which lifts OUT by half an LSB once the search has ended on the largest code below the null, so the trimmed offset lies within half an LSB either side of zero.

## Results

All figures below are from the schematic (every block as transistors of the kit, with
estimated wire loads, before the core was drawn). They come from one `signoff run
signoff/luzsensetrim.toml` (`make check`) on this machine. "3 corners x 20" means the
row ran at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C) with 20
fixed-seed mismatch samples each, and the worst sample is given.

| Row | Limit | Figure | Run (bench, corners) | Source |
|---|---|---|---|---|
| Gain, typical corner (gain_tt) | 7.92 to 8.08 | 7.9991 | full, tt, no mismatch | schematic |
| Gain after calibration (gain) | 7.92 to 8.08 | 7.9675 to 8.0146 | full, 3 corners x 20 | schematic |
| Offset after calibration (offset) | at most 1000 uV | 131.4 uV worst (ff_hot sample 14) | full, 3 corners x 20 | schematic |
| Offset stretch (offset_stretch) | at most 400 uV | 131.4 uV worst, met | full, 3 corners x 20 | schematic |
| Offset before calibration, trim at mid-scale | reported | 13.7 to 1967 uV | full, 3 corners x 20 | schematic |
| Clock cycles from EN to DONE (done_cycles) | at most 112 | 102.5 | full, 3 corners x 20 | schematic |
| Analog supply power at 50 mV, clock stopped (power) | at most 10 uW | 4.20 uW (4.69 uW at ff_hot) | full, 3 corners, no mismatch | schematic |
| Phase margin, gain-8 loop, 5 pF (phase_margin) | at least 60 deg | 69.2 deg worst (ff_hot, 100 mV) | loop, 3 corners at 10, 50, 100 mV | schematic |
| Open-loop DC gain at 50 mV (dc_gain) | at least 70 dB | 87.0 dB worst (ff_hot) | openloop, 3 corners | schematic |
| Settling to 0.4 mV, 25-75-25 mV steps (settling) | at most 25 us | 10.0 us worst (ff_hot) | step, 3 corners | schematic |
| Input noise at 1 kHz (noise, stretch) | at most 120 nV/rtHz | 143 to 204 nV/rtHz, missed | noise, 3 corners | schematic |
| R_Z gm2 of MZ and M6 (project row nulling_ratio) | at least 1.5 | 3.40 to 53.7 | loop, 3 corners at 10, 50, 100 mV | schematic |
| Least VSD of the input pair at 0 V common mode (headroom_ut) | at least 4 U_T | 6.82 U_T worst (ff_hot) | full, 3 corners x 20 | schematic |
| Cc plate distance from the rails during calibration (plate_headroom) | at least 0 mV | 138.5 mV worst (ff_hot) | full, 3 corners x 20 | schematic |
| Offset with SNSN 10 mV above VSS, OUT against SNSN (offset_snsn) | at most 1000 uV | 52.3 uV | full, tt, vsnsn = 10 mV | schematic |
| EN before IBIAS: DONE and SAT after the first search (late_bias_saturates) | both high | both high | late_bias, tt | schematic |
| After EN toggles: DONE without SAT (late_bias_retry) | DONE only | DONE only | late_bias, tt | schematic |
| Offset after the retried calibration (late_bias_offset) | at most 1000 uV | 52.2 uV | late_bias, tt | schematic |
| Widest distance of a calibrated code edge from its static null (project row trim_unsure_zone) | at most 0.1 LSB | 0.059 LSB worst (tt) | trim_transfer, 3 corners | schematic |

### Trim window

The trim_transfer bench cuts the gate of the INP device from INP (`tools/trim_transfer_netlist.py` writes that copy of `sense_top`) and puts a voltage source between them. With the code forced and CAL high, a DC sweep of the source finds the static null of codes 33, 34 and 35, where DET trips. The bench then runs seven calibrations at each of those code edges, bisecting the source on the calibrated code, and takes the trimmed offset after each from the outputs at 20 and 80 mV. The LSB is the spacing of the nulls. The unsure zone of an edge spans its static null and the two offsets that bracket the calibrated edge, so it shows how much of a decision is left to settling. The figures come from `signoff sim signoff/luzsensetrim.toml trim_transfer --corner CORNER --samples 0` on the schematic, without mismatch.

| Corner | LSB | Trimmed offset, least to greatest | Window width | Widest unsure zone |
|---|---|---|---|---|
| tt | 131.5 uV | -78.1 to +52.5 uV | 0.993 LSB | 7.7 uV, 0.059 LSB |
| ss_cold | 102.0 uV | -59.9 to +41.1 uV | 0.990 LSB | 3.6 uV, 0.035 LSB |
| ff_hot | 189.5 uV | -132.9 to +55.9 uV | 0.996 LSB | 8.9 uV, 0.047 LSB |

The same bench at tt with each decision starting from where the last one left OUT gave -108.7 to +89.1 uV (1.50 LSB) and an unsure zone of 38.5 uV (0.293 LSB). Each decision now starts with two cycles in closed loop (`doc/failures.rst`). With the first circuit's 1 nA unit and fixed half unit, the trimmed offset ran from -10 to +290 uV at tt with an LSB of 269 uV.

The signed trimmed offsets of the full bench (`signoff sim signoff/luzsensetrim.toml full --corner tt,ss_cold,ff_hot --samples 20 --seed 1`) lie on both sides of zero at every corner:

| Corner | Least | Greatest | Mean | Below zero |
|---|---|---|---|---|
| tt | -80.6 uV | +46.3 uV | -4.2 uV | 8 of 20 |
| ss_cold | -58.5 uV | +39.0 uV | -8.0 uV | 10 of 20 |
| ff_hot | -131.4 uV | +29.0 uV | -70.2 uV | 18 of 20 |

At ff_hot the window sits about 40 uV below zero in the trim_transfer bench, and the samples lean further the same way. The window is still one LSB wide there, so the shift is an error that calibration does not see, not quantisation. Its source has not been isolated. The leak of the open plate clamp (design review C7, about 50 uV at ff_hot by estimate) acts only after calibration and is one candidate.

Rows not built yet (model agreement, logic bench, reset test and flow rows) are listed in
`signoff/pending` with the parts that carry them. Design failures met on the way are in
`doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

One run of the full bench (1.35 ms of the whole circuit with the calibration logic in
d_cosim) took 42 s of CPU at tt and 44 to 49 s for sample 1 at each corner, measured with
`/usr/bin/time` on this machine before each decision began in closed loop. The closed-loop
start adds about a fifth: the same tt deck took 111 s with the former controller and 133 s
with the present one, run side by side on a busier machine. One trim_transfer run takes
about 6 minutes. The whole `signoff run` (62 full runs, 9 loop, 3 openloop,
3 step, 3 noise and 1 late_bias run) took about 10 minutes on 8 cores before these two
changes. It has not been timed since, and it now adds three trim_transfer runs.

## Layout

The drawn core (op-amp, nulling transistor, Cc and trim DAC) is written by `layout/core.py`
with gdstk (`make layout`, `build/gds/core.gds`) and judged in its own configuration,
`signoff/core.toml`. It is DRC clean in the kit's KLayout deck and matches its schematic in
LVS. The drawing, the matching and the figures of the extracted core are in
`doc/layout.rst`. On the extracted core its open-loop DC gain is 79.9 dB or more over
10 to 100 mV input at all three corners (row core_dc_gain, `signoff run signoff/core.toml`).
Since the core is drawn, the opamp and trim_dac schematics no longer carry estimated wire
loads, and the results above have not been rerun without them.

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

The project needs the `signoff` command, which is this project's sign-off. It runs every bench at the typical, slow-cold and fast-hot corners (with fixed-seed mismatch samples where matching matters) and holds each figure to the specification's limits in `signoff/luzsensetrim.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with d_cosim, Verilator with g++, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy, pytest and gdstk, KLayout (its Python module for `make png`), and `signoff`. `make gmid` redraws the gm/ID tables (it also needs matplotlib).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `sense_top` |
| `rtl/` | `cal_sar.sv` and its single-vector wrapper for d_cosim |
| `benches/` | the sign-off benches (plain ngspice decks), their post-processing, and `block/` benches for each cell |
| `luzsensetrim/` | the measurements that the benches' post scripts use |
| `sizing/` | the gm/ID sweep deck and its plot |
| `layout/` | `core.py`, the gdstk script that draws the core |
| `tools/` | `open_loop_netlist.py`, which writes the loop benches' copy of `sense_top` with its loop broken, `trim_transfer_netlist.py`, which writes the trim-transfer bench's copy with the gate of the INP device cut from INP, `local_loop_netlist.py`, which writes the copies with one regulated cascode's loop broken, `supply_ramp.py`, which writes `benches/supply_ramp.spice`, `layout_rules.py`, which measures LU.b and the wide-metal spacings on a GDS, and `layout_png.py`, which draws the layout's picture |
| `tests/` | unit tests, with their own decks in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures and recorded runs |
