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
 IBIAS (250 nA) --> bias: cascoded mirrors, DAC unit bias, replica stack --> tail, M7, DAC, MZ gate
```

A two-stage Miller op-amp (pMOS input pair, NMOS common-source second stage) is closed in a non-inverting gain of 8 by eight rppd units. Its compensation is a cap_cmim in series with a triode nMOS, MZ, whose gate comes from a replica of the second stage, so R_Z stays a fixed multiple of 1/gm2 and the nulling zero stays in the left half-plane at every corner and input. During calibration S2 and S4 short both inputs to SNSN, the loop opens, MZ is turned off and the free plate of Cc is held at the replica level. The controller then sets one trim bit at a time and reads the output through a two-inverter detector.

## Results

RESULTS_TABLE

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
| `make` | builds the calibration logic for d_cosim and runs the whole circuit at the typical corner, printing its figures |
| `make check` | builds everything, runs the unit tests (`pytest`), then `signoff run` on `signoff/luzsensetrim.toml` |

CI runs `.ci/run`, which installs the Python packages in `requirements.txt`, calls `make check` and prints `signoff/pending`.

The project needs the `signoff` command, which is this project's sign-off. It runs every bench at the typical, slow-cold and fast-hot corners (with fixed-seed mismatch samples where matching matters) and holds each figure to the specification's limits in `signoff/luzsensetrim.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with d_cosim, Verilator, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`. `make gmid` redraws the gm/ID tables (it also needs matplotlib).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `sense_top` |
| `rtl/` | `cal_sar.sv` and its single-vector wrapper for d_cosim |
| `benches/` | the sign-off benches (plain ngspice decks), their post-processing, and `block/` benches for each cell |
| `luzsensetrim/` | the measurements that the benches' post scripts use |
| `sizing/` | the gm/ID sweep deck and its plot |
| `tools/` | `open_loop_netlist.py`, which writes the loop benches' copy of `sense_top` with its loop broken |
| `tests/` | unit tests, with their own decks in `tests/cases/` |
| `doc/` | design review, design failures and recorded runs |
