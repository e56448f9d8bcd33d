Design review
=============

Each finding of the plan's reviews is listed with its failing case, its severity, the
fix taken and the run that covers it. R1 to R5 and M1 to M7 come from the first review
of the plan; S1 comes from a second one. C1 to C8 come from the review of the first
circuit, D1 to D7 from the review of the drawn core, and P1 to P6 from the review of the
second-pass and chopper plan. No limit was eased. Project rows named here are in
``signoff/luzsensetrim.toml`` and run in every ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The nulling resistor was referred to the full second-stage current. At 100 mV
       input M6 sinks 1.33 uA, Y falls below the replica level and R_Z gm2 drops to
       0.79, a right-half-plane zero that no row would see.
     - serious
     - The replica diode M6R is one M6 unit at M6's lowest current density (100 nA of
       12 units), MZ is built of MR units, so k = R_Z gm2 only rises with I6.
     - ``loop`` bench at vin 10, 50 and 100 mV at every corner prints ``k`` beside
       ``pm_deg`` (project row ``nulling_ratio``, at least 1.5). ``make compare``
       compares the phase margin and k with the best single fixed rppd resistor in
       MZ's place (``doc/nulling_comparison.rst``).
   * - R2
     - A load near moderate inversion leaves the input devices 1.5 to 1.9 U_T of VSD
       at 0 V common mode, so the offset nulled at 0 V differs from the 20/80 mV
       offset by over 1 mV.
     - serious
     - Load kept in weak inversion, pair and load at 150 um2 or more a device.
     - ``full`` bench at every corner and 20 mismatch samples: the operating point at
       the end of the search, both inputs on SNSN at 0 V, gives the least VSD of the
       input devices in U_T (project row ``headroom_ut``, at least 4). Also the offset
       and gain rows.
   * - R3
     - EN high before IBIAS flows calibrates a dead amplifier, which ends at code 63
       with DONE high and leaves 7 to 11 mV of offset.
     - serious
     - EN must rise only once IBIAS flows. SAT rises with DONE when the code ends at
       0 or 63, so the system can retry by toggling EN.
     - ``late_bias`` bench at tt: the whole circuit with EN at 50 us and IBIAS at
       1.1 ms ends its first search with DONE and SAT (row ``late_bias_saturates``),
       then after EN toggles ends with DONE alone (``late_bias_retry``) and a trimmed
       offset within 1 mV (``late_bias_offset``).
   * - R4
     - Without a reset at power-up the flops start at random, and an edge-started
       controller misses a restart after a glitch on EN.
     - serious
     - EN low clears every flop including both synchronizers, the search starts on
       the synchronized EN level while idle, unused counter values return to idle.
     - ``tests/test_cosim.py`` runs the sequence through d_cosim. The ``logic``
       bench (``tb/cal_sar_tb.sv``, row ``logic_bench``) has an EN glitch of 300 ns
       and of 5 ns after DONE, EN falling mid-search, and bit_index 6 and 7 forced in
       every state, each checked against code, CAL, DET_EN, DONE and SAT. The
       ``reset`` bench (``tb/cal_sar_reset_tb.sv``, row ``logic_reset``) starts every
       flop at X in Icarus and counts unknown outputs with EN low.
   * - R5
     - The trim range falls to 6.6 mV at -40 C, which a 40 um2 load does not cover.
     - serious
     - 150 um2 pair and load give a raw sigma of about 0.55 mV.
     - ``offset_untrimmed`` row over 20 samples at each corner. ``make yield``
       (``doc/yield.rst``) gives a trim range margin of 6.0 sigma at least (ss_cold,
       above the window) from the model with 30 block-run samples a corner.
   * - M1
     - The settling band was taken as 0.1 % of the final value.
     - minor
     - 0.4 mV at OUT around the settled value, on both edges.
     - ``step`` bench.
   * - M2
     - "DET high clears the bit" ends one whole LSB below the trip point, and the null
       is taken with OUT at the detector threshold.
     - minor
     - A half unit of the DAC centres the window (steered by CAL since C1). The
       V_M/A_OL term is carried in the budget.
     - ``full`` bench offsets at every corner. The model (``doc/model.rst``) carries
       the search with its half unit and V_M / A_OL (9.5, 9.9 and 29.6 uV at tt, ss_cold
       and ff_hot), and ``make yield`` puts every part within 0.4 mV.
   * - M3
     - With MZ off during calibration the free plate of Cc follows OUT beyond the
       rails.
     - minor
     - The plate is tied to the replica level VZR while CAL is high. That alone let
       Cc drag VZR to -0.17 V at tt and, with a pull-up added, to 1.54 V at ss_cold, so
       while CAL is high VZR also gets a follower of ten MR units and a diode of ten
       M6U units, which keep its level and stiffen it both ways. The clamp is an nMOS
       and a pMOS pair, because VZR is too high at ss_cold for nMOS alone.
     - ``full`` bench at every corner and 20 samples: ``plate_max`` and
       ``plate_min`` during calibration, project row ``plate_headroom`` (at least
       0 mV from either rail).
   * - M4
     - The noise stretch is missed at 40 um2.
     - minor
     - None beyond R2's areas. The stretch row stays printed.
     - ``noise`` bench.
   * - M5
     - The offset stretch is tight at ff_hot, where the LSB is 0.34 mV.
     - minor
     - None now. The stretch row shows whether it holds.
     - ``full`` bench at ff_hot.
   * - M6
     - The replica stack has no room for a cascoded feed at 1.08 V.
     - minor
     - One long pMOS feed.
     - The ``loop`` bench prints ``vgz_minus_out1_mv``, the drive of MZ over its
       source, at every corner. It is 334 mV at ss, -40 C and 1.08 V (crossing
       ss_cold_bcs, ``doc/crossings.rst``) and 86 mV at its least, at ff and 105 C.
   * - M7
     - The trim sign was unstated.
     - minor
     - A set bit sources its units into X and raises OUT, so a high DET clears the
       trial bit.
     - ``tests/test_cosim.py`` with the detector held low and high, and the ``full``
       bench.
   * - S1
     - OUT is referred to SNSN. With SNSN 10 mV above VSS and 50 mV across the shunt,
       OUT is 410 mV above VSS, so an ADC sampling against VSS reads 1.25 mV of
       input error that calibration cannot remove.
     - serious
     - The port table states that OUT is referred to SNSN and that the ADC must
       sample against SNSN.
     - ``full`` bench run with ``vsnsn = 10m`` (project row ``offset_snsn``), OUT
       measured against SNSN.
   * - C1
     - The half unit sourced into Y in calibration and in operation alike, so the
       search removed it with the rest of the offset. The trimmed offset lay between 0
       and +1 LSB, -10 to +290 uV at tt with an LSB of 269 uV.
     - serious
     - The half unit is steered into Y while CAL is high and into X while it is low,
       which raises OUT by half an LSB after calibration.
     - ``trim_transfer`` bench at every corner (``window_low_uv``,
       ``window_high_uv``), and the signed offsets of the ``full`` bench at every
       corner and 20 samples.
   * - C2
     - At 10 mV input OUT is 80 mV and the dense M6 units were in triode. The open-loop
       gain fell to 69.8 dB at tt and 55.7 dB at ff_hot.
     - serious
     - M6 is twelve minimum-length units in weak inversion, whose high threshold keeps
       the first-stage output at 0.23 V or more for the Y-side cascode. M6R and MZ are
       rebuilt from the new unit.
     - ``openloop`` bench at 10, 50 and 100 mV at every corner (locked row
       ``dc_gain``), with ``loop`` for ``phase_margin`` and ``nulling_ratio``.
   * - C3
     - The 1 nA unit gave an LSB of 269 uV at tt, four times coarser than a raw sigma
       of about 0.5 mV needs.
     - serious
     - The VBD and VBDC references take 31 nA, so a DAC unit carries 0.5 nA. The range
       of 31.5 LSB either side stays above six sigma at -40 C.
     - ``trim_transfer`` bench at every corner (``lsb_uv``), and the offset rows.
   * - C4
     - The regulated-cascode loops were never shown stable.
     - serious
     - None needed beyond the 0.22 pF caps on VCX and VCY. Each copy of the bench now
       has its own bench current.
     - ``local_loop`` bench, Tian's injection at each cascode gate in operation and
       with CAL high at every corner (project row ``local_loop_margin``, at least 60
       degrees).
   * - C5
     - The replica that sets R_Z sat in the bias block, away from M6 and MZ.
     - serious
     - M6R and MR are in the op-amp and are drawn in the core, M6R pairs among the M6
       pairs and MR either side of MZ (``doc/layout.rst``). The bias block keeps the
       400 nA feed and the CAL gating.
     - ``loop`` bench ``k`` and ``pm_deg`` on the extracted core at every corner and
       input (``signoff run signoff/luzsensetrim.toml``). ``k`` is taken from node
       voltages and a copy of Cc, because the extracted netlist renumbers devices.
   * - C6
     - A trial that oversteps the null by a fraction of an LSB starts from the rail
       that the previous trial left OUT at, and may not cross the threshold within the
       decision. Each code edge lay up to 0.29 LSB from its static null at tt.
     - minor
     - CAL is low for the first two cycles of each decision, which closes the loop and
       starts every trial from the linear operating point.
     - ``trim_transfer`` bench at every corner (project row ``trim_unsure_zone``, at
       most 0.1 LSB), and the CAL timing in ``tests/test_cosim.py``.
   * - C7
     - The open plate clamp leaks between Z and VZR after calibration only.
     - minor
     - None needed. In operation Z stays within 70 mV of VZR, and the leak moves the
       input offset by 1.9 uV at most at ff_hot.
     - ``clamp_leak`` bench at 20 and 80 mV input from the operating point (project
       row ``clamp_leak_offset``, at most 20 uV, 20 samples at ff_hot).
   * - C8
     - The block benches loaded their own tt models and ideal stand-ins, so they could
       not run at other corners.
     - minor
     - Every block bench is a plain deck that takes its corner from signoff, and the
       DAC bench is fed from the bias block. ``crossings/crossings.toml`` adds the eight
       crossings of supply, temperature, process and passives to the project's
       configuration, with rows of each block's own targets.
     - ``make crossings``, recorded in ``doc/crossings.rst``. Every block row is met
       there.
   * - D1
     - At 10 mV input the minimum-length M6 units sit on the triode edge while M6R sits
       at VDS = VGS, so OUT1 rises above the replica level and R_Z runs away, and the
       M6 to M6R threshold difference multiplies it further. Above the nulling zero the
       loop gain flattened at gm1 R_Z / 8, 0.93 at ss_cold. The loop bench at ss_cold
       with seed 5 gave -50 to 119 degrees at 10 mV, and one sample oscillated at
       1.5 MHz with 47 mV peak-to-peak while its average stayed near the ideal.
     - serious
     - MZ is one MRU, and a fixed rppd ceiling of twelve 48-square segments with a
       3/0.13 um switch gated by CALB sits in parallel with it, sized so that
       R_f <= 4/gm1 + 1/gm2 at ss_cold with the first stage of the noise pass
       (``doc/loop_mismatch.rst``).
     - ``loop`` bench with 20 samples at every corner: project rows
       ``phase_margin_mismatch`` (10 and 100 mV, at least 60 degrees, read at every
       unity crossing) and ``loop_plateau`` (10 mV, at most 0.5). The ``full`` bench
       prints OUT's peak-to-peak in every averaged window (project row ``out_pp``, 20
       samples, at most 400 uV), and the ``step`` bench a 10 to 60 to 10 mV step (project
       row ``low_step_settling``).
   * - D2
     - At 100 mV k ran from 1.95 to 5.2 at ff_hot under mismatch, near the 1.5 that keeps
       the nulling zero in the left half-plane.
     - serious
     - As D1. One MRU doubles k where MZ sets R_Z, and the ceiling is long enough to
       keep k above 2 at ff_hot and 100 mV.
     - ``loop`` bench, project row ``nulling_ratio_mismatch`` (100 mV, 20 samples at
       every corner, at least 1.5), beside the locked ``nulling_ratio``.
   * - D3
     - The controller opens the loop two cycles into each sixteen-cycle decision and
       captures DET two cycles before its end, so the output gets twelve open-loop cycles
       where the specification gives sixteen.
     - serious
     - Not built yet. Listed as ``calibration_timing`` in ``signoff/pending``.
     - None yet. ``done_cycles`` still holds with today's decisions.
   * - D4
     - The docs said a set bit sinks at Y. It sources into X.
     - minor
     - The text of M7 above and the netlist comments say that a set bit sources its
       units into X.
     - None beyond the logic bench's sign cases.
   * - D5
     - The layout notes claimed DAC bits 5 to 2 centred on the array, while bits 5 and 4
       sat 1.05 um and bit 3 1.37 um off its centre.
     - minor
     - The DAC units are drawn as a grid of equal two-finger islands with bits 5 to 2
       point-symmetric about the centre, and ``layout/core.py`` checks that before
       drawing. ``doc/layout.rst`` gives the offsets of bit 1, bit 0 and the half unit.
     - ``signoff run signoff/core.toml`` (DRC, LVS, ``core_dc_gain``), and the
       ``trim_transfer`` LSB at every corner.
   * - D6
     - Comments called the long channels of the CAL inverter and the VGZ pull-down "for
       leakage", while a longer sg13_lv nMOS leaks more at ff_hot, and gave xmmiry's VSD
       as 0.68 V or more where it was 0.52 V at ss_cold.
     - minor
     - The comments now say what the lengths cost (``doc/failures.rst``), and the
       mirror comment gives the VSD of the resized mirror.
     - None.
   * - D7
     - The 25 to 75 mV step at ss_cold overshot by about 50 mV and rang, although the
       small-signal margin there was 78 degrees or more.
     - minor
     - The ``step`` bench prints the overshoot of every edge of both steps. The second
       pass did not reduce it: at ss_cold the rising edges overshoot by 54.6 mV (25 to
       75 mV) and 51.6 mV (10 to 60 mV) and the falling edges by 29.1 and 24.4 mV, and
       every edge still settles within 11.1 us (extracted core). The large-signal cause
       was not worked further.
     - ``step`` bench at every corner, reported row ``step_overshoot`` and project row
       ``low_step_settling``.
   * - P1
     - With two synchronizer flops and a registered update, sixteen open-loop cycles a
       decision put DONE at edge 113, over the 112 allowed.
     - serious
     - Not built yet, with D3 (``calibration_timing`` in ``signoff/pending``).
     - None yet.
   * - P2
     - Auxiliary amplifiers outside the chopped section would leave about 170 uV
       unchopped at ff_hot.
     - serious
     - Not built yet. The chopper mode is listed as ``chopper_mode`` in
       ``signoff/pending``.
     - None yet.
   * - P3
     - A ceiling alone only lowers R_Z, while k at 100 mV already reached 1.95 under
       mismatch.
     - serious
     - MZ of one MRU with the ceiling sized from the gm1 of the noise pass, as D1.
     - Project rows ``nulling_ratio_mismatch`` and ``loop_plateau``.
   * - P4
     - A chopper bench of its own and a transient drift bench would cost more CPU than
       CI has.
     - serious
     - Not built yet (``chopper_mode``). The README keeps the CPU time of every bench
       in one ``.ci/run``.
     - The README's CPU table.
   * - P5
     - Chopper details: settling at ff_hot, charge injection at OUT1, PHASE returning to
       0, and the trim range with more tail current.
     - minor
     - The trim range is built: the DAC unit is 1 nA with the 1 uA tail, and the raw
       sigma fell to about 0.21 mV at ss_cold, so the range of 31.5 LSB either side is
       about 16 sigma there. The chopper details are not built yet (``chopper_mode``).
     - ``trim_transfer`` LSB at every corner and ``offset_untrimmed``.
   * - P6
     - A ceiling left connected during calibration loads OUT1 from the clamped plate,
       and a trial trimmed to code 51 with -2.47 mV left.
     - serious
     - The ceiling's series switch is gated by CALB, so it opens while CAL is high, and
       is 3/0.13 um so that it conducts at ss_cold, where OUT1 sits near 0.5 V.
     - ``full`` bench offset rows at every corner with 20 samples, ``offset_snsn``, and
       the loop rows with samples.
