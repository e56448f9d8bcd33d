Calibration logic through the OpenROAD flow
===========================================

``rtl/cal_sar.sv`` is taken through the stock OpenROAD-flow-scripts installed at
``$FLOW_HOME``, on its ihp-sg13g2 platform, by one script, ``flow/run.py`` (``make flow``).
The script runs the flow's own Makefile with ``flow/config.mk`` and ``flow/constraint.sdc``,
from synthesis to the routed and extracted ``6_final.odb``. Every file that the flow writes goes
under ``build/flow`` (its ``WORK_HOME``), or under ``$SIGNOFF_DIR/flow`` when signoff runs the
script, and each run starts from an empty folder. An empty or unwritable ``HOME`` is replaced by
a scratch folder there.

The script prints three figures, which the ``flow`` command bench of
``signoff/luzsensetrim.toml`` judges against the specification's rows ``flow_routing``,
``flow_slack_slow`` and ``flow_slack_fast``. It exits non-zero when the flow fails or when a
report or a number is missing or garbled, and prints no figure that it did not read.

Results
-------

Both runs below gave the same figures, on the routed layout with the flow's own extracted
parasitics (``6_final.spef``). They came from ``signoff sim signoff/luzsensetrim.toml flow
--corner tt --out build/flow_runs`` and from ``make flow`` with ``HOME`` unset. A run takes
about 90 s of wall time on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - ``flow.route_violations``
     - 0
     - at most 0
     -
   * - ``flow.slack_slow_ns``
     - 0.371 ns (setup 0.977, hold 0.371)
     - at least 0
     - hold, and EN to the reset pin of ``en_sync`` for setup
   * - ``flow.slack_fast_ns``
     - 0.128 ns (setup 1.576, hold 0.128)
     - at least 0
     - hold of ``DONE`` onto itself

The block has 24 flip-flops and 2,466 cells with fill, on 2,408 um2 of cells in a die of
140 um square (23% utilization). Every register path has most of the 10 us period, so the
setup figures are set by the 2 ns bound on EN and DET.

How the figures are read
------------------------

- Routing violations are the markers in the detailed router's ``5_route_drc.rpt``, which is
  empty when routing ends clean. Their number must equal the router's own metric
  ``detailedroute__route__drc_errors`` in ``5_2_route.json``, and every marker must have its
  box, or the script fails.
- The flow's final report gives one worst slack over both corners at once, so each corner is
  timed on its own. ``flow/sta.tcl`` is run by the flow's own ``openroad`` on ``6_final.odb``,
  ``6_final.spef`` and ``6_final.sdc`` with only that corner's Liberty (``SLOW_LIB_FILES`` or
  ``FAST_LIB_FILES`` of the platform) loaded, and writes ``report_worst_slack -max`` and
  ``-min``. The figure is the smaller of the two. An unconstrained design prints ``INF`` there,
  which fails.
- Before timing, the script checks that ``6_final.sdc`` still carries the derates of 0.95
  early and 1.05 late.

The flow's own combined hold slack is 0.125 ns against 0.128 ns at the fast corner alone,
because timing both corners at once mixes their clock latencies.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Port or item
     - Constraint
   * - CLK
     - 10 us period (100 kHz), uncertainty 0.2 ns for setup and 0.05 ns for hold,
       propagated after the tree
   * - every path
     - ``set_timing_derate -early 0.95`` and ``-late 1.05``, on cells and nets
   * - EN, DET
     - input delay 0 against CLK, ``set_max_delay 2.0 -ignore_clock_latency``, no hold or
       removal check
   * - TRIM[5:0], CAL, DET_EN, DONE, SAT
     - output delay of half the period (max) and 0 (min) against CLK, 10 fF load
   * - inputs
     - driven by ``sg13g2_buf_1``, as in the benches

EN and DET have no relation to CLK. DET goes into its own two-flop synchronizer. EN clears every
flop, and when it rises every flop except the first synchronizer stages already has its cleared
value at its input, so the release needs no recovery window against CLK. The 2 ns bound only
keeps the wires and buffers of both inputs short. The zero input delay is there so that the
timer starts the paths at all (without it the path from DET to its synchronizer was left
unconstrained), and the max delay replaces its requirement. The outputs drive the analog
blocks, which settle for a whole decision of 16 cycles.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs both corners, with the platform's ``SLOW_LIB_FILES`` (1.08 V, 125 C)
       and ``FAST_LIB_FILES`` (1.32 V, -40 C)
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair with margin, since repair works on estimated parasitics
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the SystemVerilog source is read by Yosys' built-in slang frontend
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 20%, 0.6
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty's fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``PRE_DETAIL_ROUTE_TCL``
     - ``flow/pre_route.tcl``
     - fill is placed before detailed routing, so the router sees it
   * - ``NUM_CORES``
     - 2
     -

Workarounds and limits
----------------------

- The platform's tracks have a y pitch of 0.48 um on Metal1, which does not divide the
  3.78 um row, and an x pitch of 0.42 um on Metal2, which misses the 0.48 um site. Our own
  tracks put every layer from Metal1 to Metal5 on the cells' grid.
- We leave the decap cells out of the fill and place the fill before detailed routing, so that
  the router sees the fill cells' shapes.
- The flow's image step (Qt) makes ``/tmp/runtime-root`` when ``XDG_RUNTIME_DIR`` is unset.
  The script points it into the run folder, so nothing is written outside ``build/``.
- The SPEF is extracted once with the platform's rules and is used at both corners.
- The routing figure is the detailed router's own check. KLayout's deck and the flow's
  ``make lvs`` are not run on the flow's GDS.
