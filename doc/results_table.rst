.. Written by tools/results_table.py from the spec tables of the runs named in the
   datasheet. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 12 10 14

   * - Row
     - Limit
     - Figure, worst (range)
     - Where
     - Status
     - Source
   * - Input offset after calibration, magnitude, at the calibration temperature (``offset``)
     - at most 1000
     - 102.72 uV (0.06 to 102.72)
     - ff_hot sample 19
     - met
     - extracted core
   * - Input offset after calibration, stretch goal (``offset_stretch``)
     - at most 400
     - 102.72 uV (0.06 to 102.72)
     - ff_hot sample 19
     - met, stretch
     - extracted core
   * - Input offset before calibration (trim code at mid-scale), magnitude, reported (``offset_untrimmed``)
     - no limit
     - 140.41 uV (7.35 to 482.14)
     - tt sample 1
     - reported, stretch
     - extracted core
   * - Clock cycles from enable to DONE (``done_cycles``)
     - at most 112
     - 102.5 cycles
     - tt sample 1
     - met
     - extracted core
   * - Gain after calibration, slope between 20 and 80 mV inputs (``gain``)
     - at least 7.92, at most 8.08
     - 8.0242 V/V (7.9792 to 8.0242)
     - tt sample 15
     - met
     - extracted core
   * - Gain after calibration at the typical corner, no mismatch (``gain_tt``)
     - at least 7.92, at most 8.08
     - 7.9995 V/V
     - tt
     - met
     - extracted core
   * - Analog supply power at 50 mV input after calibration, clock stopped (``power``)
     - at most 10
     - 5.5362 uW
     - tt
     - met
     - extracted core
   * - Phase margin of the gain-8 loop with 5 pF load, by loop-gain injection (``phase_margin``)
     - at least 60
     - 71.82 deg (71.82 to 88.78)
     - ff_hot vin=0.1
     - met
     - extracted core
   * - Open-loop DC gain over the 10 to 100 mV input range, loaded by the feedback network and 5 pF (``dc_gain``)
     - at least 70
     - 83.915 dB (83.915 to 102.7)
     - ff_hot vin=0.01
     - met
     - extracted core
   * - Settling to 0.1% after a 50 mV input step, worst of rising and falling (``settling``)
     - at most 25
     - 11.04 us (9.52 to 11.04)
     - ss_cold
     - met
     - extracted core
   * - Input-referred noise density at 1 kHz, from .noise in the gain-8 loop (``noise``)
     - at most 120
     - 114.76 nV/rtHz (86.329 to 114.76)
     - ff_hot
     - met, stretch
     - extracted core
   * - Largest output difference between model and transistors at 20 and 80 mV inputs, same trim code (``model_agreement``)
     - at most 1000
     - 268.63 uV (40.561 to 268.63)
     - ff_hot
     - met
     - model against extracted core
   * - Failed checks of the self-checking calibration-logic testbench (``logic_bench``)
     - at most 0
     - 0 checks
     - tt
     - met
     - RTL, Icarus
   * - Outputs unknown after reset in Icarus (``logic_reset``)
     - at most 0
     - 0 outputs
     - tt
     - met
     - RTL, Icarus
   * - Detailed-routing violations of the calibration logic in the stock flow (``flow_routing``)
     - at most 0
     - 0 violations
     - tt
     - met
     - routed logic, OpenROAD
   * - Worst setup or hold slack at the slow corner with 5% derate (``flow_slack_slow``)
     - at least 0
     - 0.371 ns
     - tt
     - met
     - routed logic, OpenROAD
   * - Worst setup or hold slack at the fast corner with 5% derate (``flow_slack_fast``)
     - at least 0
     - 0.128 ns
     - tt
     - met
     - routed logic, OpenROAD
   * - Least source-drain voltage of the input devices at the end of calibration, both inputs on SNSN (``headroom_ut``)
     - at least 4
     - 5.02 U_T (5.02 to 8.44)
     - ff_hot sample 4
     - met
     - extracted core
   * - Distance of the free plate of Cc from the nearer rail during calibration (``plate_headroom``)
     - at least 0
     - 184.5 mV (184.5 to 403.3)
     - ff_hot sample 13
     - met
     - extracted core
   * - Peak-to-peak of OUT in each window whose average gives the offset, gain or power, so that an oscillating part cannot pass (``out_pp``)
     - at most 400
     - 2.8 uV (0.01 to 2.8)
     - ss_cold sample 19
     - met
     - extracted core
   * - Settling to 0.1% after a 10 to 60 to 10 mV input step, worst of rising and falling (``low_step_settling``)
     - at most 25
     - 11.04 us (10.2 to 11.04)
     - ss_cold
     - met
     - extracted core
   * - Largest overshoot at OUT past the settled value, over the four edges of both steps, reported (``step_overshoot``)
     - no limit
     - 43.797 mV (26.459 to 54.63)
     - tt
     - reported, stretch
     - extracted core
   * - R_Z gm2 from the operating point, so the nulling zero stays in the left half-plane (``nulling_ratio``)
     - at least 1.5
     - 2.358 V/V (2.358 to 11.415)
     - ff_hot vin=0.1
     - met
     - extracted core
   * - Least phase margin over every unity crossing of the loop gain, with mismatch, at 10 mV input and at 100 mV where it is least (``phase_margin_mismatch``)
     - at least 60
     - 70.67 deg (70.67 to 92.11)
     - ff_hot vin=0.1 sample 8
     - met
     - extracted core
   * - R_Z gm2 with mismatch at 100 mV input, where R_Z is least (``nulling_ratio_mismatch``)
     - at least 1.5
     - 1.934 V/V (1.934 to 6.54)
     - ff_hot vin=0.1 sample 8
     - met
     - extracted core
   * - Loop gain where the nulling zero flattens it, gm1 (R_Z - 1/gm2) / 8, with mismatch at 10 mV input, where R_Z is largest (``loop_plateau``)
     - at most 0.5
     - 0.3683 V/V (0.1007 to 0.3683)
     - ss_cold vin=0.01 sample 9
     - met
     - extracted core
   * - Phase margin of each regulated cascode's auxiliary loop, in operation at 50 mV and with CAL high (``local_loop_margin``)
     - at least 60
     - 70.85 deg (70.85 to 74.73)
     - ff_hot cal=0
     - met
     - schematic copy
   * - Input offset that the open plate clamp leaves after calibration, from its leak at 20 and 80 mV input (``clamp_leak_offset``)
     - at most 20
     - 0.94985 uV (0.82587 to 0.94985)
     - ff_hot sample 13
     - met
     - schematic copy
   * - Widest distance of a calibrated code edge from its static null, so no decision is left to settling (``trim_unsure_zone``)
     - at most 0.1
     - 0.012 LSB
     - tt
     - met
     - schematic copy
   * - Peak-to-peak of OUT in the windows that give each trim-transfer calibration's residual (``trim_transfer_out_pp``)
     - at most 400
     - 0.021 uV (0.017 to 0.021)
     - ff_hot
     - met
     - schematic copy
   * - Input offset after calibration with SNSN 10 mV above VSS, OUT measured against SNSN (``offset_snsn``)
     - at most 1000
     - 20.77 uV
     - tt vsnsn=0.01
     - met
     - extracted core
   * - EN raised before IBIAS flows: DONE and SAT both high (3) after the first search (``late_bias_saturates``)
     - at least 3, at most 3
     - 3 flags
     - tt
     - met
     - extracted core
   * - After IBIAS flows and EN is toggled: DONE high and SAT low (1) (``late_bias_retry``)
     - at least 1, at most 1
     - 1 flags
     - tt
     - met
     - extracted core
   * - Input offset after the retried calibration (``late_bias_offset``)
     - at most 1000
     - 20.72 uV
     - tt
     - met
     - extracted core
   * - Peak-to-peak of OUT in the windows that give the retried offset (``late_bias_out_pp``)
     - at most 400
     - 0.013 uV
     - tt
     - met
     - extracted core
   * - Open-loop DC gain of the drawn core over the 10 to 100 mV input range, fed by the bias block and loaded by the feedback network and 5 pF (``core_dc_gain``)
     - at least 70
     - 83.915 dB (83.915 to 102.7)
     - ff_hot vin=0.01
     - met
     - extracted core
