luzsensetrim datasheet
======================

luzsensetrim is a micropower low-side current-sense amplifier IP on IHP SG13G2, built of
sg13_lv devices. It amplifies the 10 to 100 mV across a shunt by 8 into a 5 pF ADC
sampling load, and trims its own input offset at power-up with a 6-bit current DAC under
successive-approximation control. It draws under 6 uW at 1.2 V.

::

    SNSP --[S1]--+                                +------------------ OUT --> 5 pF ADC load
                 +-- INP --+                      |
    SNSN --[S2]--+         |   core: opamp        +--[S5]-- detector --> DET --> cal_sar
                           +-- + trim_dac --------+            ^                  |
    TAP  --[S3]--+         |   (MZ + Cc)          |            DET_EN             | TRIM[5:0], CAL,
                 +-- INN --+        ^             |                               | DET_EN, DONE, SAT
    SNSN --[S4]--+                  | TRIM[5:0]   +-- 7R -- TAP -- R -- SNSN      |
                                    +---------------------------------------------+

A two-stage Miller op-amp with a pMOS input pair is closed in a non-inverting gain of 8 by
eight rppd units. The compensation is a 2.4 pF cap_cmim in series with a triode nMOS, MZ,
whose gate comes from a replica of the second stage, so R_Z tracks 1/gm2 and the nulling
zero stays in the left half-plane at every corner and input. A fixed rppd ceiling in
parallel with MZ caps R_Z at the bottom of the input range, where MZ alone would run away,
and opens with MZ during calibration (``doc/loop_mismatch.rst``). The first stage runs at
1 uA, 500 nA a side, with input devices of 660 um2 for the noise stretch. During calibration S2 and S4 put
both inputs on SNSN and open the loop, and the controller sets one trim bit at a time,
reading OUT through a two-inverter detector. The drawn core is the op-amp with MZ, Cc and
the replica, and the trim DAC.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Analog supply VDDA, logic supply VDDD (equal in value)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Shunt input SNSP - SNSN
     - 10 to 100 mV
   * - Bias current into IBIAS
     - 250 nA
   * - Calibration clock CLK
     - 100 kHz
   * - Load at OUT
     - 5 pF, sampled against SNSN

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and
ff_hot (1.32 V, 105 C, passives bcs).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - Analog supply
   * - VDDD
     - supply
     - Logic supply, kept apart so that the analog power is measured alone
   * - VSS
     - ground
     -
   * - SNSP
     - input
     - Shunt high side
   * - SNSN
     - input
     - Shunt ground side, Kelvin-connected. OUT is referred to this pin
   * - IBIAS
     - input
     - 250 nA into the IP
   * - CLK
     - input
     - Calibration clock, may stop after DONE
   * - EN
     - input
     - Asynchronous. Low clears the controller and sets the trim to mid-scale, high
       starts one calibration. Must be low while the supplies ramp and rise only once
       IBIAS flows
   * - OUT
     - output
     - SNSN + 8 (SNSP - SNSN)
   * - DONE
     - output
     - High from the end of calibration until EN falls
   * - SAT
     - output
     - High with DONE when the search ended at code 0 or 63

The ADC must sample OUT against SNSN. With SNSN 10 mV above VSS, an ADC sampling against
VSS would read 1.25 mV of input error that calibration cannot remove.

Calibration
-----------

EN is synchronized, and the search starts on its level while the controller is idle, so a
glitch on EN after DONE runs a new calibration. Each of the six decisions takes 16 clock
cycles. It begins with two cycles of CAL low, which brings the amplifier back from the
rail that the last trial left it at, then opens the loop. The first synchronizer flop
captures DET twelve cycles after the loop opens, and the trial bit is cleared when the
synchronized DET is high two edges later. The specification gives each decision sixteen
open-loop cycles, so this timing is listed as unmet (``calibration_timing`` in
``signoff/pending``). After bit 0 the loop closes and DONE rises four
cycles later, 102.5 cycles after EN at every corner and sample. The half unit of the DAC
sits on Y while CAL is high and on X afterwards, which centres the residual within half an
LSB either side of zero. SAT rises with DONE when the code ends at 0 or 63, which happens
when the offset lies beyond the trim range or EN rose before IBIAS flowed. The system can
then retry by toggling EN.

Electrical characteristics
--------------------------

Every figure in the table comes from ``make check`` in ``.ci/run`` on a clean clone of
commit 06a2c04, that is ``signoff run`` on ``signoff/luzsensetrim.toml`` and
``signoff/core.toml``, at the three corners, with 20 fixed-seed mismatch samples a corner
on the rows that name samples. Both configurations ended in ``SIGNOFF PASS``. The figure is
the worst over corners, inputs and samples, with the range in brackets. The Source column
says what was simulated:

- extracted core: the drawn core from its extracted netlist (Magic, capacitance only) with
  the other blocks as schematics. signoff's own table words these rows "met on the
  schematic", and its notes name the blocks that it simulated without a layout (bias,
  feedback, cal_switch, detector).
- schematic copy: a copy of the core that our generators write from the schematic, because
  the bench breaks or probes the op-amp inside it.
- model against extracted core: the model's outputs against the whole circuit at DC.
- RTL, Icarus: the calibration logic in its testbench and reset test.
- routed logic, OpenROAD: the calibration logic routed by the stock flow and timed on its
  extracted parasitics.

.. include:: results_table.rst

The noise stretch row is met at every corner. The noise bench groups the input-referred
contributions at 1 kHz by the nets of each device, so the extracted core's renumbered
devices are grouped too:

.. list-table:: Input-referred noise at 1 kHz by group, nV/rtHz (extracted core, the .ci/run of commit 5dc85f7)
   :header-rows: 1

   * - Corner
     - Pair
     - Folding sinks
     - Mirror
     - Auxiliary amplifiers
     - Cascodes
     - Divider
     - Rest
     - Total
   * - tt
     - 65.1
     - 41.7
     - 40.2
     - 5.2
     - 0.05
     - 46.7
     - 16.3
     - 100.3
   * - ss_cold
     - 54.7
     - 34.2
     - 35.1
     - 3.8
     - 0.03
     - 42.9
     - 14.2
     - 86.3
   * - ff_hot
     - 76.8
     - 49.2
     - 42.0
     - 14.2
     - 0.24
     - 50.1
     - 19.7
     - 114.8

ngspice has no periodic noise analysis, and its devices are silent in transient. The
noise figures are therefore an estimate from ``.noise`` of the closed loop in operation,
with the clock stopped and the switches in their operating state. The noise that the
clocked calibration samples is not simulated.

Model
-----

The Python model (``model/``, ``doc/model.rst``) carries the offset before and after trim,
the search with its half unit and the detector threshold over the open-loop gain, the
finite loop gain, the divider ratio, and flicker and thermal noise. Its parameters come
from block runs of the schematics at the same corner in the ``model`` bench, which then runs
the whole circuit on the extracted core at DC at the same trim codes (the code of the
model's search, 0 and 63) for the row ``model_agreement``. The model's figures beside the
transistors':

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, tt / ss_cold / ff_hot
     - Transistors, tt / ss_cold / ff_hot
     - Transistor run
   * - Code after the search
     - 32 / 31 / 32
     - 32 / - / -
     - ``full`` without mismatch, extracted core (tt only)
   * - Offset before trim, code 100000 (uV)
     - -30.2 / -63.5 / 13.4
     - -20.7 / - / -
     - ``full`` without mismatch, extracted core (tt only)
   * - Offset after trim (uV)
     - -30.2 / 42.7 / 13.4
     - -20.7 / - / -
     - ``full`` without mismatch, extracted core (tt only)
   * - LSB at the input (uV)
     - 133.6 / 106.3 / 173.6
     - 133.5 / 106.0 / 174.0
     - ``trim_transfer``, schematic copy, static nulls
   * - Gain after calibration
     - 7.9994 / 7.9992 / 7.9983
     - 7.9995 / - / -
     - ``full`` without mismatch, extracted core (tt only)
   * - Open-loop gain at 50 mV (dB)
     - 100.2 / 98.6 / 91.6
     - 100.3 / 98.8 / 91.5
     - ``openloop``, extracted core
   * - Noise at 1 kHz (nV/rtHz)
     - 99.7 / 85.5 / 114.3
     - 100.3 / 86.3 / 114.8
     - ``noise``, extracted core

All figures are from the ``.ci/run`` of commit 5dc85f7, the model's from the
``model`` bench's log at each corner. The sign-off runs the full bench without mismatch at
tt only, so the other corners have no nominal transistor figure here. model_agreement is
74.0, 40.6 and 268.6 uV at tt, ss_cold and ff_hot, against 7.2, 24.4 and 101.7 uV for the
first drawn core. The larger figure at ff_hot was not traced to a model term.

Calibration yield
-----------------

The DAC unit is 1 nA with the 1 uA tail, so the LSB stays near that of the first drawn core
while the larger input and sink devices cut the raw offset. Over the 20 mismatch samples of
the full bench in the ``.ci/run`` of commit 5dc85f7 (extracted core) the raw offset has a sigma of 211, 210 and
200 uV at tt, ss_cold and ff_hot, with means of 20, -19 and 82 uV, and the trim range of
31.5 LSB either side (133.5, 106.0 and 174.0 uV) leaves 19.9, 15.8 and 27.0 sigma beyond the
mean. The codes ran from 27 to 35 of 0 to 63.

``make yield`` draws 10,000 parts a corner through the model, with the raw offset sigma and
the spread of every DAC bit from 30 mismatch samples of the model's block runs on the
schematics (``doc/yield.rst``). It was last run on the first drawn core, where every part
trimmed to within 0.4 mV at every corner, none ended in SAT, and the trim range margin was
6.0 sigma at least (ss_cold). It was not rerun on the second pass.

Curves
------

All curves come from ``make curves``, which runs the decks of ``curves/curves.toml`` with
``signoff sim`` and draws the figures with ``tools/curves.py``, except the offset histograms,
which come from ``make mismatch`` (``doc/mismatch.rst``), the phase margin, which comes from
``make compare`` (``doc/nulling_comparison.rst``), and the drift, which comes from the
model. The open-loop, step, offset histogram, trim transfer and drift curves were drawn for
the first drawn core and were not redrawn for the second pass; the results table above
gives the second pass's figures.

.. image:: openloop.png

Open-loop gain and phase at 50 mV input, from INN to OUT with the divider and 5 pF as load,
on the extracted core (``openloop_curve``). The DC gain is 94.6 dB at tt and the unity-gain
frequency 1.66 MHz.

.. image:: step.png

OUT for 25 to 75 to 25 mV input steps with 100 ns edges into 5 pF, on the extracted core
(``step``). Settling to 0.4 mV takes 9.08 us at most.

.. image:: offset_mismatch.png

Input offset before and after calibration over 100 mismatch samples at each corner, whole
circuit on the schematic with the calibration logic in d_cosim (``make mismatch``).

.. image:: trim_transfer.png

Input offset in operation against the trim code, forced on the TRIM pins, on the extracted
core (``trim_curve``). The slope gives an LSB of 131.7, 102.2 and 188.4 uV at tt, ss_cold and
ff_hot.

.. image:: phase_margin.png

Worst phase margin of the gain-8 loop over 20 mismatch samples and IBIAS of 200, 250 and
300 nA, at each corner and input, with the tracking MZ and with MZ, ceiling and switch
replaced by the best single fixed rppd, 23 segments or 287 kOhm at tt. Both are on the
schematic of commit 96b327b, because the fixed copy is written from it by
``tools/fixed_nulling_netlist.py``, and come from ``make compare``
(``doc/nulling_comparison.rst``, which also gives the eight crossings and how the fixed
value was chosen).

The fixed resistor has the higher margin and k everywhere. The tracking MZ holds at least
67.5 degrees (ff_hot, 100 mV) against 77.8, and k of at least 1.44 against 4.60. The
replica lowers R_Z as the second-stage current rises with the input, so its zero moves
toward the output pole at 100 mV, and at 200 nA three of the 20 samples at ff_hot fall
below k of 1.5 (2.04 or more at 250 nA). The tracking MZ keeps the loop-gain plateau at
0.41 or less in every run, where the fixed resistor reaches 0.59 at ss_cold and 300 nA,
beyond the 0.5 of the loop_plateau row. A fixed resistor's plateau follows gm1 and the bias
current, so the fixed value must be chosen again whenever the first stage changes (36
segments on the former first stage, 23 on this one). The comparison ran before the output
mirror went from 4u/12u to 4u/6u, which raised the tracking design's margin at ff_hot and
100 mV by about 4 degrees on the schematic. It was not rerun on the final design, whose
loop rows are in the results table above.

.. image:: drift.png

Offset after calibration at 27 C over temperature, from the model with each corner's
parameters (``tools/curves.py`` from the runs of ``make yield``), for a part at the
systematic offset and at 3 sigma of raw offset either side. The trim is a fixed current into
a gm that goes as 1/T, so its share of the offset grows as T / T_cal while the threshold
mismatch that it cancels stays fixed. Over 10,000 parts the largest drift is 0.74 mV at
-40 C and 0.86 mV at 105 C (ff_hot), and every part stays within 1 mV. The model leaves out
the temperature coefficients of the bias current and of the raw offset itself.

Calibration logic
-----------------

The controller ``rtl/cal_sar.sv`` has 24 flip-flops. Its self-checking testbench
(``tb/cal_sar_tb.sv``, the ``logic`` bench, Icarus) wraps it in a behavioural amplifier and
detector and runs 101 cases: every code from 0 to 63 with offsets of both signs, offsets
beyond the range both ways (SAT), decisions 0.02 LSB either side of three code edges,
glitches on EN of 300 ns and 5 ns after DONE, EN falling mid-search and after SAT, the
clock stopped for 2 ms and restarted with either level, and bit_index 6 and 7 and the
SETTLE counter's unused values forced in every state. Each is checked against the expected
code, CAL, DET_EN, DONE and SAT, and DONE within 112 cycles. The reset test
(``tb/cal_sar_reset_tb.sv``, the ``reset`` bench) starts four copies from X flops in
Icarus with EN low and checks all 40 output bits.

Forced values in the state register are not handled. Its two bits hold four legal states,
and SETTLE or FINISHED forced mid-search leaves CAL and DET_EN as they were until EN falls.
The testbench covers the unused bit_index and counter values, which return to a legal
sequence.

``flow/run.py`` takes the controller through the stock OpenROAD flow on ihp-sg13g2 at
100 kHz with a 5% derate, and times the routed layout at the slow and fast corners one at
a time (``doc/flow.rst``). The logic takes 2,408 um2 of cells in a 140 um square.

Layout
------

.. image:: core_layout.png

The core measures 415.1 by 152.6 um. Its layout is described in ``doc/layout.rst``.
