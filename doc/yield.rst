Calibration yield
=================

The trim must null the raw offset of every part to within 1 mV at the calibration
temperature. A calibration of the whole circuit takes minutes of CPU, so the yield over many
parts is estimated with the model (``doc/model.rst``). All figures below come from the
model, with parameters from block runs on the schematics (op-amp, trim DAC, bias, divider
and detector) with the kit's mismatch models. None comes from the extracted layout.

The run is ``make yield``, that is

- ``signoff sim signoff/luzsensetrim.toml model --samples 30 --seed 1 --corner
  tt,ss_cold,ff_hot -j 3 --out build/yield``, the model bench at each corner without
  mismatch and with 30 fixed-seed mismatch samples, 11.4 minutes on 3 cores, then
- ``python3 -m model.calibration_yield build/yield --parts 10000 --seed 1``.

Method
------

- The run without mismatch gives every parameter of a corner, and its raw offset is taken
  as the systematic offset.
- The 30 samples give the sigma of the raw offset (op-amp and DAC at code 100000 in
  operation), the sigma of the difference between the calibration and operation offsets,
  and the mean and covariance of the six bit steps. The DAC run contains the bias block, so
  the shared draw of the unit reference moves every bit together, as it does in the
  circuit.
- 10,000 parts a corner are drawn with numpy (seed 1): the raw offset and the difference
  as normal variables, the bit steps from the measured mean and covariance. Each part goes
  through the model's search, and its trimmed offset is the offset in operation at the code
  that the search ends on.
- The trim range margin is the distance from the mean calibration null, systematic offset
  and V_M / A_OL included, to the offset that code 0 or code 63 can null, in raw sigma.
- The drift takes the trim's share of the offset (a fixed current into a gm that goes as
  1/T) as growing with T / T_cal from 27 C and the rest of the offset as fixed. It is
  applied to the parameters of each corner, so it gives the drift of a part with that
  corner's process and supply, calibrated at 27 C, at -40 C and 105 C.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Raw offset sigma (uV)
     - 531.3
     - 525.0
     - 692.7
   * - Systematic raw offset (uV)
     - 29.2
     - -56.1
     - 167.8
   * - Bit step sigma, bits 0 to 5 (%)
     - 3.8, 2.7, 2.5, 2.2, 2.1, 2.4
     - 4.8, 3.4, 3.2, 2.7, 2.7, 3.0
     - 2.6, 1.8, 1.7, 1.4, 1.4, 1.6
   * - Trim range margin, below and above (sigma)
     - 8.1, 7.5
     - 6.2, 6.0
     - 9.1, 8.0
   * - Parts within 1 mV
     - 100 %
     - 100 %
     - 100 %
   * - Parts within 0.4 mV
     - 100 %
     - 100 %
     - 100 %
   * - Parts ending in SAT
     - 0
     - 0
     - 0
   * - Largest trimmed offset (uV)
     - 118.3
     - 111.6
     - 136.7
   * - Drift to -40 C, sigma and largest (uV)
     - 120.4, 484.7
     - 118.4, 459.8
     - 154.7, 735.2
   * - Drift to 105 C, sigma and largest (uV)
     - 140.2, 564.2
     - 137.8, 535.3
     - 180.1, 856.0
   * - Parts within 1 mV at -40 C and at 105 C
     - 100 %, 100 %
     - 100 %, 100 %
     - 100 %, 100 %

Every part trims to within 0.4 mV at every corner, and none ends at either end of the
range, so no part raises SAT. The least margin is 6.0 sigma, above the trim window at
ss_cold, where the LSB is smallest. The raw sigma of the block runs agrees with the
100-sample runs of the whole circuit in ``doc/mismatch.rst`` (528, 519 and 647 uV) within
the 13 % that 30 samples allow. Nothing was missed.

The drift is the largest figure here. The trim's share is about the raw offset with its
sign reversed, and it changes by (T / T_cal - 1) of itself, 26 % at 105 C and 22 % at
-40 C. The largest part at ff_hot, with a raw offset near 3 mV, drifts by 0.86 mV at 105 C
and still stays within 1 mV with its residual. ``doc/drift.png`` shows the drift of parts at
the systematic offset and 3 sigma either side (``tools/curves.py``, from the same runs).

Limits of the estimate
----------------------

- 30 samples set each sigma to within about 13 %. A raw sigma 13 % larger at ss_cold
  would leave a margin of 5.3 sigma.
- The raw offset is taken as normal, so the yield says nothing about tails beyond what the
  margins show.
- The calibration switches, the detector's mismatch and the leaks of the whole circuit are
  left out. The 100-sample runs of the whole circuit cover them.
- The drift law leaves out the temperature coefficients of the bias current and of the
  raw offset itself.
