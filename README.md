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

A two-stage Miller op-amp (pMOS input pair, NMOS common-source second stage) is closed in a non-inverting gain of 8 by eight rppd units. Its compensation is a cap_cmim in series with a triode nMOS, MZ, whose gate comes from a replica of the second stage, so R_Z stays a fixed multiple of 1/gm2 and the nulling zero stays in the left half-plane at every corner and input. During calibration S2 and S4 short both inputs to SNSN, the loop opens, MZ is turned off and the free plate of Cc is held at the replica level. The controller then sets one trim bit at a time and reads the output through a two-inverter detector.

## Results

All figures below are from the schematic (every block as transistors of the kit, with
estimated wire loads; no layout is drawn yet), on this machine. Each comes from
`signoff sim signoff/luzsensetrim.toml BENCH --corner tt,ss_cold,ff_hot` for the bench named,
with `--samples 10 --seed 1` for full and `--samples 20 --seed 1` for clamp_leak. "3 corners
x 10" means the row ran at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and
ff_hot (1.32 V, 105 C) with 10 fixed-seed mismatch samples each (`--samples 10`), and the worst
sample is given. The sign-off itself runs 20 samples a corner.

| Row | Limit | Figure | Run (bench, corners) | Source |
|---|---|---|---|---|
| Gain, typical corner (gain_tt) | 7.92 to 8.08 | 7.9990 | full, tt, no mismatch | schematic |
| Gain after calibration (gain) | 7.92 to 8.08 | 7.9647 to 8.0171 | full, 3 corners x 10 | schematic |
| Offset after calibration (offset) | at most 1000 uV | 343.6 uV worst (ff_hot sample 9) | full, 3 corners x 10 | schematic |
| Offset stretch (offset_stretch) | at most 400 uV | 343.6 uV worst, met | full, 3 corners x 10 | schematic |
| Offset before calibration, trim at mid-scale | reported | 16.2 to 1400.2 uV | full, 3 corners x 10 | schematic |
| Clock cycles from EN to DONE (done_cycles) | at most 112 | 102.5 | full, 3 corners x 10 | schematic |
| Analog supply power at 50 mV, clock stopped (power) | at most 10 uW | 4.76 uW | full, tt, no mismatch | schematic |
| Phase margin, gain-8 loop, 5 pF (phase_margin) | at least 60 deg | 74.4 deg worst (ff_hot, 100 mV) | loop, 3 corners at 10, 50, 100 mV | schematic |
| Open-loop DC gain over 10 to 100 mV (dc_gain) | at least 70 dB | 79.9 dB worst (ff_hot, 10 mV) | openloop, 3 corners at 10, 50, 100 mV | schematic |
| Settling to 0.4 mV, 25-75-25 mV steps (settling) | at most 25 us | 9.2 us worst (ff_hot) | step, 3 corners | schematic |
| Input noise at 1 kHz (noise, stretch) | at most 120 nV/rtHz | 140 to 201 nV/rtHz, missed | noise, 3 corners | schematic |
| R_Z gm2 of MZ and M6 (project row nulling_ratio) | at least 1.5 | 3.06 to 55.8 | loop, 3 corners at 10, 50, 100 mV | schematic |
| Regulated-cascode loop margin (project row local_loop_margin) | at least 60 deg | 78.5 deg worst (ss_cold, in operation) | local_loop, 3 corners, CAL low and high | schematic |
| Least VSD of the input pair at 0 V common mode (headroom_ut) | at least 4 U_T | 6.81 U_T worst (ff_hot) | full, 3 corners x 10 | schematic |
| Cc plate distance from the rails during calibration (plate_headroom) | at least 0 mV | 129.3 mV worst (ff_hot) | full, 3 corners x 10 | schematic |
| Input offset from the open plate clamp's leak (project row clamp_leak_offset) | at most 20 uV | 1.90 uV worst | clamp_leak, ff_hot x 20 | schematic |
| Offset with SNSN 10 mV above VSS, OUT against SNSN (offset_snsn) | at most 1000 uV | 48.6 uV | full, tt, vsnsn = 10 mV | schematic |
| EN before IBIAS: DONE and SAT after the first search (late_bias_saturates) | both high | both high | late_bias, tt | schematic |
| After EN toggles: DONE without SAT (late_bias_retry) | DONE only | DONE only | late_bias, tt | schematic |
| Offset after the retried calibration (late_bias_offset) | at most 1000 uV | 48.5 uV | late_bias, tt | schematic |

Rows not built yet (model agreement, logic bench, reset test and flow rows) are listed in
`signoff/pending` with the parts that carry them. Design failures met on the way are in
`doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

One run of the full bench (1.35 ms of the whole circuit with the calibration logic in
d_cosim) took 69 s of CPU at tt, measured with `/usr/bin/time` on this machine. The whole
`signoff run` holds 62 full runs, 9 loop, 9 openloop, 6 local_loop, 20 clamp_leak, 3 step,
3 noise and 1 late_bias run.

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
| `make check` | installs the Python packages of `requirements.txt`, builds everything, runs the unit tests (`pytest`), then `signoff run` on `signoff/luzsensetrim.toml` |

CI runs `.ci/run`, which checks that the tools are present, calls `make check` (which installs the Python packages in `requirements.txt`) and prints `signoff/pending`.

The project needs the `signoff` command, which is this project's sign-off. It runs every bench at the typical, slow-cold and fast-hot corners (with fixed-seed mismatch samples where matching matters) and holds each figure to the specification's limits in `signoff/luzsensetrim.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with d_cosim, Verilator with g++, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`. `make gmid` redraws the gm/ID tables (it also needs matplotlib).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `sense_top` |
| `rtl/` | `cal_sar.sv` and its single-vector wrapper for d_cosim |
| `benches/` | the sign-off benches (plain ngspice decks), their post-processing, and `block/` benches for each cell |
| `luzsensetrim/` | the measurements that the benches' post scripts use |
| `sizing/` | the gm/ID sweep deck and its plot |
| `tools/` | `open_loop_netlist.py`, which writes the loop benches' copy of `sense_top` with its loop broken, and `supply_ramp.py`, which writes `benches/supply_ramp.spice` |
| `tests/` | unit tests, with their own decks in `tests/cases/` |
| `doc/` | design review, design failures and recorded runs |
