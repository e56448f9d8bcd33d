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
     - 105.5 uV (1.63 to 105.5)
     - ff_hot sample 12
     - met
     - extracted core
   * - Input offset after calibration, stretch goal (``offset_stretch``)
     - at most 400
     - 105.5 uV (1.63 to 105.5)
     - ff_hot sample 12
     - met, stretch
     - extracted core
   * - Input offset before calibration (trim code at mid-scale), magnitude, reported (``offset_untrimmed``)
     - no limit
     - 467.18 uV (17.17 to 1286.1)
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
     - 8.0187 V/V (7.9824 to 8.0187)
     - tt sample 8
     - met
     - extracted core
   * - Gain after calibration at the typical corner, no mismatch (``gain_tt``)
     - at least 7.92, at most 8.08
     - 7.9989 V/V
     - tt
     - met
     - extracted core
   * - Analog supply power at 50 mV input after calibration, clock stopped (``power``)
     - at most 10
     - 4.6887 uW
     - tt
     - met
     - extracted core
   * - Phase margin of the gain-8 loop with 5 pF load, by loop-gain injection (``phase_margin``)
     - at least 60
     - 73.91 deg (73.91 to 118.42)
     - ff_hot vin=0.1
     - met
     - extracted core
   * - Open-loop DC gain over the 10 to 100 mV input range, loaded by the feedback network and 5 pF (``dc_gain``)
     - at least 70
     - 79.909 dB (79.909 to 97.077)
     - ff_hot vin=0.01
     - met
     - extracted core
   * - Settling to 0.1% after a 50 mV input step, worst of rising and falling (``settling``)
     - at most 25
     - 9.08 us (6.62 to 9.08)
     - tt
     - met
     - extracted core
   * - Input-referred noise density at 1 kHz, from .noise in the gain-8 loop (``noise``)
     - at most 120
     - 204.89 nV/rtHz (143.71 to 204.89)
     - ff_hot
     - missed, stretch
     - extracted core
   * - Largest output difference between model and transistors at 20 and 80 mV inputs, same trim code (``model_agreement``)
     - at most 1000
     - 101.73 uV (7.194 to 101.73)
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
     - 6.87 U_T (6.87 to 9.55)
     - ff_hot sample 1
     - met
     - extracted core
   * - Distance of the free plate of Cc from the nearer rail during calibration (``plate_headroom``)
     - at least 0
     - 200.9 mV (200.9 to 427.5)
     - ff_hot sample 15
     - met
     - extracted core
   * - R_Z gm2 from the operating point, so the nulling zero stays in the left half-plane (``nulling_ratio``)
     - at least 1.5
     - 3.18 V/V (3.18 to 57.375)
     - ff_hot vin=0.1
     - met
     - extracted core
   * - Phase margin of each regulated cascode's auxiliary loop, in operation at 50 mV and with CAL high (``local_loop_margin``)
     - at least 60
     - 82.78 deg (82.78 to 86.6)
     - ff_hot cal=0
     - met
     - schematic copy
   * - Input offset that the open plate clamp leaves after calibration, from its leak at 20 and 80 mV input (``clamp_leak_offset``)
     - at most 20
     - 1.9833 uV (1.6884 to 1.9833)
     - ff_hot sample 19
     - met
     - schematic copy
   * - Widest distance of a calibrated code edge from its static null, so no decision is left to settling (``trim_unsure_zone``)
     - at most 0.1
     - 0.012 LSB
     - tt
     - met
     - schematic copy
   * - Input offset after calibration with SNSN 10 mV above VSS, OUT measured against SNSN (``offset_snsn``)
     - at most 1000
     - 29.74 uV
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
     - 29.6 uV
     - tt
     - met
     - extracted core
   * - Open-loop DC gain of the drawn core over the 10 to 100 mV input range, fed by the bias block and loaded by the feedback network and 5 pF (``core_dc_gain``)
     - at least 70
     - 79.909 dB (79.909 to 97.077)
     - ff_hot vin=0.01
     - met
     - extracted core
