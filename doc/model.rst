Model
=====

The Python package ``model/`` describes the offset trim and the closed loop in a few
equations. Their parameters come from block simulations at the same corner, which the
command bench ``model`` of ``signoff/luzsensetrim.toml`` runs before it evaluates the model.
The bench writes the parameters to ``parameters.json`` in its run folder, reads them back,
prints the model's figures, and then simulates the whole circuit at the same trim codes for
the row model_agreement.

Equations
---------

Offsets are input intercepts, as in the full bench, so a positive offset lowers OUT. The DAC
current is I_d = I_X - I_Y, and a set bit raises it.

- DAC current at code c: I_d(c) = I_d(0) + sum of b_k dI_k over the six bits. I_d(0) is
  taken with CAL high and with CAL low, so the half unit moving from Y to X is in the
  difference of the two.
- Offset at code c: V_os(c) = V_os,mid - f(I_d(c) - I_d(32)), with
  f(I) = k1 I + k2 I^2 + k3 I^3 and k1 about 1/gm1.
- Closed loop in operation: OUT - SNSN = (V_in - V_os(c)) / (beta + 1/A_OL).
- Calibration: both inputs on SNSN and the loop open, so OUT = A_OL,cal (0 - V_os,cal(c)).
  DET is high when that exceeds V_M, that is when -V_os,cal(c) > V_M / A_OL,cal.
- Search: from mid-scale, bit 5 first, each trial bit is set and cleared again when DET is
  high. SAT is the final code 0 or 63.
- Trimmed offset: V_os(c) in operation at the final code, with the half unit back on X.
- Noise at the input: e_n^2(f) = S_flicker (1 kHz / f) + S_white + e_div^2.
- Drift from 27 C: the trim is a fixed current into a gm that goes as 1/T, so its share
  V_trim = -k1 I_d(c) grows as T / T_cal. The rest of the offset is taken as fixed.

Parameters
----------

Every block run takes the schematics (``cells/opamp.spice``, ``cells/trim_dac.spice``,
``cells/bias.spice``, ``cells/feedback.spice``, ``cells/detector.spice``) with the kit's
models at the corner. The decks are in ``benches/model``. The bench adds the control lines.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A_OL and V_os,mid
     - op-amp and DAC at code 100000 with the bias block, the divider as load, and a
       servo that holds OUT at 160 and 640 mV with INP at 20 and 80 mV. The line through
       the two points gives both
   * - A_OL,cal and V_os,cal
     - the same with CAL high, INP on SNSN, OUT held at V_M - 20 mV, V_M and V_M + 20 mV
   * - k1, k2, k3
     - the same, with 8 and 16 nA fed into X and drawn from Y either way, a cubic through
       the shifts of the input that the servo needs
   * - dI_k and I_d(0)
     - trim_dac fed by the bias block, X and Y held at the levels read in the op-amp run,
       code 0 and each single bit, CAL high and low
   * - beta
     - feedback with OUT at 160 and 640 mV, the mean of V_TAP / V_OUT
   * - V_M
     - detector with DET_EN high and OUT swept, where DET crosses VDDA/2
   * - S_flicker and S_white
     - .noise of the op-amp with the loop closed at DC only, 100 Hz to 10 kHz, least
       squares on S(f) = S_white + S_flicker (1 kHz / f)
   * - e_div
     - .noise of feedback at TAP with OUT at 400 mV

The servo moves INN by (OUT - target)/8 near balance and is bounded to 15 mV. All points of
the op-amp run lie on one DC sweep, from operation at 20 mV through 80 mV to calibration, so
that each starts from its neighbour's solution. A stiffer, unbounded servo, and calibration
points solved from scratch, settled in false states with a folding node collapsed. The bench
refuses any servo point that needs more than 12 mV or has X and Y more than 20 mV apart.
The DAC run is one DC sweep as well, because single codes solved from scratch with CAL low
at ss_cold gave bit steps of 25 nA in three of 30 mismatch samples. The bench refuses a bit
step that differs by more than 2.5 % between CAL high and low.

Agreement with the transistors
------------------------------

The whole circuit is ``sense_top`` with the extracted core (Magic, capacitance only) and
the other blocks as schematics, at DC with the code forced on the TRIM pins and CAL low.
It runs at the code that the model's own search reaches and at codes 0 and 63, at 20 and
80 mV. SNSN returns to ground through 10 Ohm, which the divider's current lifts by about
5 uV, so the model is given the input that the circuit has between SNSP and SNSN. From ``signoff sim signoff/luzsensetrim.toml model --corner tt,ss_cold,ff_hot -j 2
--out build/model_runs``, OUT against SNSN in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 20 mV, model
     - 20 mV, transistors
     - 80 mV, model
     - 80 mV, transistors
   * - tt
     - 0
     - 126.0324
     - 126.0270
     - 605.9249
     - 605.9290
   * - tt
     - 32 (search)
     - 159.7305
     - 159.7300
     - 639.6231
     - 639.6290
   * - tt
     - 63
     - 192.3703
     - 192.3750
     - 672.2628
     - 672.2700
   * - ss_cold
     - 0
     - 134.2734
     - 134.2490
     - 614.1569
     - 614.1580
   * - ss_cold
     - 32 (search)
     - 160.4101
     - 160.3990
     - 640.2936
     - 640.2870
   * - ss_cold
     - 63
     - 185.7296
     - 185.7300
     - 665.6131
     - 665.5980
   * - ff_hot
     - 0
     - 110.3862
     - 110.3470
     - 590.2114
     - 590.1990
   * - ff_hot
     - 33 (search)
     - 160.1261
     - 160.0570
     - 639.9512
     - 639.9050
   * - ff_hot
     - 63
     - 205.3637
     - 205.2620
     - 685.1889
     - 685.1070

The largest difference (error_uv) is 7.2 uV at tt, 24.4 uV at ss_cold and 101.7 uV at
ff_hot, against the 1000 uV of the specification. At ff_hot the model reads high at every
point, by 12 to 102 uV at the output, most at code 63.

Figures of the model
--------------------

From the same run. The figures in the last column come from other benches on transistors
and are given for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Transistors
   * - Raw offset, code 32 (uV)
     - 29.2
     - -56.1
     - 167.8
     - 33.4 to 185.1 in magnitude (full, schematic)
   * - Code after the search
     - 32
     - 32
     - 33
     -
   * - Trimmed offset (uV)
     - 29.2
     - -56.1
     - -23.1
     - 54.9 worst, ss_cold (full, schematic)
   * - LSB at the input (uV)
     - 131.7
     - 102.1
     - 188.5
     - 131.5, 102.5, 189.5 (trim_transfer)
   * - DAC unit (nA), half-unit step (nA)
     - 0.480, 0.484
     - 0.462, 0.465
     - 0.578, 0.641
     -
   * - Closed-loop gain
     - 7.9987
     - 7.9986
     - 7.9977
     - 7.99881 at tt (full)
   * - Open-loop gain, 20 to 80 mV line (dB)
     - 94.1
     - 92.9
     - 88.8
     -
   * - Open-loop gain, small signal at 50 mV (dB)
     - 94.2
     - 93.1
     - 89.0
     - 94.6 at tt (openloop, extracted)
   * - Open-loop gain in calibration (dB)
     - 95.7
     - 94.0
     - 87.3
     -
   * - V_M (mV), V_M / A_OL,cal (uV)
     - 578.9, 9.5
     - 498.5, 9.9
     - 682.9, 29.6
     -
   * - Noise at 1 kHz (nV/rtHz)
     - 166.9
     - 142.5
     - 203.9
     - 143.7 to 204.9 (noise, extracted)
   * - Op-amp flicker, op-amp white, divider (nV/rtHz)
     - 125.0, 100.2, 46.7
     - 110.6, 79.0, 42.9
     - 151.1, 127.4, 50.1
     -
   * - Trimmed offset drift to -40 C and 105 C (uV)
     - 22.1, -25.7
     - 17.1, -19.9
     - 74.4, -86.7
     -

The full-bench figures are those of the schematic run in the README's results. The model
leaves out the calibration switches, so its noise lacks the thermal noise of S1 and S3
(under 10 nV/rtHz each). The open-loop gain of the 20 to 80 mV line includes the
change of common mode, and is the one that the closed-loop equation uses.

One run of the bench takes 40 to 50 s of CPU at a corner, most of it in the op-amp run and
the whole circuit. A mismatch sample skips the
whole circuit, because the whole circuit draws its own mismatch, independent of the
block runs. The calibration yield is in ``doc/yield.rst``.

Planted fault
-------------

``tests/faults/dac_bit5_fingers.patch`` gives the unit source of bit 5 the finger count of
bit 4 in ``cells/trim_dac.spice``. The drawn core keeps its 32 fingers, so the whole
circuit is unchanged, while the model's DAC and mid-scale offset come from the faulted
schematic. The [[fault]] entry expects model_agreement to fail. On a copy of the project
with the patch applied, ``signoff sim signoff/luzsensetrim.toml model --corner tt`` gave a
bit 5 step of 15.39 nA in place of 30.75 nA, a search code of 40, and an error_uv of
8470 uV.
