// Self-checking testbench of cal_sar around a behavioural amplifier and detector.
`timescale 1ns / 1ps

module cal_sar_tb;

  // CLOCK AND LIMITS
  localparam real PERIOD = 10000.0;          // 100 kHz, ns
  localparam real STEP = 100.0;              // model update, ns
  localparam real DONE_LIMIT = 112.0;        // cycles from EN rising to DONE
  localparam real RECOVERY_LIMIT = 16.0;     // cycles from a deposit in SETTLE to DONE
  localparam real WAIT_LIMIT = 200.0;        // cycles before a wait gives up

  // AMPLIFIER AND DETECTOR MODEL
  localparam real VDDA = 1.2;
  localparam real THRESHOLD = 0.6;           // detector trip point, V
  localparam real OPEN_LOOP_LSB = 1.35;      // V per LSB, 0.135 mV at 80 dB
  localparam real CLOSED_LOOP_LSB = 1.1e-3;  // V per LSB, gain 8 on both inputs at SNSN
  localparam real TAU_OPEN = 20000.0;        // ns
  localparam real TAU_CLOSED = 1000.0;       // ns
  localparam real DETECTOR_DELAY = 300.0;    // ns

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;
  localparam logic [5:0] MID_SCALE = 6'b100000;

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic       DET = 1'b0;
  logic [5:0] TRIM;
  logic       CAL;
  logic       DET_EN;
  logic       DONE;
  logic       SAT;

  cal_sar dut (
    .CLK    (CLK),
    .EN     (EN),
    .DET    (DET),
    .TRIM   (TRIM),
    .CAL    (CAL),
    .DET_EN (DET_EN),
    .DONE   (DONE),
    .SAT    (SAT)
  );

  // CLOCK
  logic clock_running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_running)
      CLK = ~CLK;
  end

  // AMPLIFIER
  // offset is the imbalance at code 32 with CAL high, in LSB. A positive value raises OUT, and so
  // does a set bit. The half unit leaves Y when CAL falls, which lifts OUT by half an LSB.
  real offset = 0.0;
  real out = 0.0;
  real detector_level = 0.0;

  function automatic real imbalance(input real offset_lsb, input int code, input logic cal);
    imbalance = offset_lsb + code - 32 + ((cal === 1'b1) ? 0.0 : 0.5);
  endfunction

  function automatic real clamp(input real value);
    clamp = (value < 0.0) ? 0.0 : ((value > VDDA) ? VDDA : value);
  endfunction

  // The model steps 37 ns off the clock grid, so DET never changes on a clock edge.
  initial begin
    real target;
    real tau;
    #37;
    forever begin
      if (CAL === 1'b1) begin
        target = clamp(THRESHOLD + OPEN_LOOP_LSB * imbalance(offset, TRIM, 1'b1));
        tau = TAU_OPEN;
      end else begin
        target = clamp(CLOSED_LOOP_LSB * imbalance(offset, TRIM, 1'b0));
        tau = TAU_CLOSED;
      end
      out = target + (out - target) * $exp(-STEP / tau);
      detector_level = ((DET_EN === 1'b1) && (out > THRESHOLD)) ? 1.0 : 0.0;
      #(STEP);
    end
  end

  // DETECTOR
  // It compares only while DET_EN is high, and its clamps hold DET low otherwise.
  always @(detector_level)
    DET <= #(DETECTOR_DELAY) (detector_level > 0.5);

  // OUTPUT MONITORS
  logic watching = 1'b0;
  logic seen_unknown;
  logic seen_cal_without_det_en;
  logic seen_loop_open_at_done;
  logic seen_sat_without_done;

  initial begin
    #87;
    forever begin
      if (watching) begin
        // Icarus 13 gives $isunknown of a concatenation as 1 always, so the XOR reduction is used.
        if ((^{TRIM, CAL, DET_EN, DONE, SAT}) === 1'bx)
          seen_unknown = 1'b1;
        if (CAL === 1'b1 && DET_EN !== 1'b1)
          seen_cal_without_det_en = 1'b1;
        if (DONE === 1'b1 && (CAL !== 1'b0 || DET_EN !== 1'b0))
          seen_loop_open_at_done = 1'b1;
        if (SAT === 1'b1 && DONE !== 1'b1)
          seen_sat_without_done = 1'b1;
      end
      #(STEP);
    end
  end

  real done_time = -1.0;

  always @(posedge DONE)
    done_time = $realtime;

  // CHECKS
  string case_name = "";
  int checks = 0;
  int failures = 0;
  real worst_done_cycles = 0.0;

  task automatic check(input string name, input logic ok, input string detail);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s.%s: %s", case_name, name, detail);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    seen_unknown = 1'b0;
    seen_cal_without_det_en = 1'b0;
    seen_loop_open_at_done = 1'b0;
    seen_sat_without_done = 1'b0;
  endtask

  task automatic end_case();
    check("outputs_known", !seen_unknown, "an output bit was X or Z");
    check("cal_with_det_en", !seen_cal_without_det_en, "CAL was high while DET_EN was low");
    check("loop_closed_at_done", !seen_loop_open_at_done, "CAL or DET_EN was high with DONE");
    check("sat_with_done", !seen_sat_without_done, "SAT was high without DONE");
    $display("case %s done", case_name);
  endtask

  function automatic string outputs_text();
    outputs_text = $sformatf("TRIM %b CAL %b DET_EN %b DONE %b SAT %b", TRIM, CAL, DET_EN, DONE, SAT);
  endfunction

  // Largest code that leaves OUT below the threshold in CAL, the code that the search must end on
  function automatic int expected_code(input real offset_lsb);
    expected_code = 0;
    for (int code = 0; code < 64; code++)
      if (imbalance(offset_lsb, code, 1'b1) < 0.0)
        expected_code = code;
  endfunction

  task automatic check_cleared(input string name);
    check(name, TRIM === MID_SCALE && CAL === 1'b0 && DET_EN === 1'b0 && DONE === 1'b0
          && SAT === 1'b0, outputs_text());
  endtask

  task automatic check_result(input real offset_lsb);
    int code;
    real residual;
    code = expected_code(offset_lsb);
    check("done", DONE === 1'b1, outputs_text());
    check("trim", TRIM === code[5:0], $sformatf("TRIM %0d, expected %0d", TRIM, code));
    check("cal", CAL === 1'b0, outputs_text());
    check("det_en", DET_EN === 1'b0, outputs_text());
    check("sat", SAT === (code == 0 || code == 63),
          $sformatf("SAT %b with code %0d", SAT, code));
    if (offset_lsb > -31.5 && offset_lsb < 31.5) begin
      residual = imbalance(offset_lsb, TRIM, 1'b0);
      check("residual", residual >= -0.5 && residual <= 0.5,
            $sformatf("%.3f LSB in operation", residual));
    end
  endtask

  // SEQUENCES
  // EN changes away from the clock edges, since it is asynchronous.
  task automatic after_edge(input real fraction);
    @(posedge CLK);
    #(fraction * PERIOD);
  endtask

  task automatic reset_controller();
    after_edge(0.3);
    EN = 1'b0;
    #(3 * PERIOD);
  endtask

  task automatic raise_enable(output real rise_time);
    after_edge(0.37);
    EN = 1'b1;
    rise_time = $realtime;
    done_time = -1.0;
  endtask

  task automatic wait_done(input real from_time, input real limit, output real cycles);
    while (DONE !== 1'b1 && $realtime - from_time < WAIT_LIMIT * PERIOD)
      #(STEP);
    if (done_time < from_time)
      cycles = WAIT_LIMIT;
    else
      cycles = (done_time - from_time) / PERIOD;
    check("done_cycles", cycles <= limit, $sformatf("DONE after %.2f cycles", cycles));
  endtask

  task automatic calibrate(input real offset_lsb);
    real rise_time;
    real cycles;
    offset = offset_lsb;
    raise_enable(rise_time);
    wait_done(rise_time, DONE_LIMIT, cycles);
    if (cycles > worst_done_cycles)
      worst_done_cycles = cycles;
    #(2 * PERIOD);
    check_result(offset_lsb);
  endtask

  // Every wait is bounded, so that a broken controller still reaches the summary line.
  task automatic wait_cal();
    real start_time;
    start_time = $realtime;
    while (CAL !== 1'b1 && $realtime - start_time < WAIT_LIMIT * PERIOD)
      #(STEP);
  endtask

  task automatic wait_state(input logic [1:0] state);
    real start_time;
    start_time = $realtime;
    while (dut.state !== state && $realtime - start_time < WAIT_LIMIT * PERIOD)
      #(STEP);
  endtask

  // CASES
  task automatic case_reset_state();
    begin_case("reset_state");
    EN = 1'b0;
    #(5 * PERIOD);
    check_cleared("cleared");
    end_case();
  endtask

  task automatic case_code(input int code);
    begin_case($sformatf("code_%02d", code));
    reset_controller();
    calibrate(31.5 - code);
    end_case();
  endtask

  task automatic case_offset(input string name, input real offset_lsb);
    begin_case(name);
    reset_controller();
    calibrate(offset_lsb);
    end_case();
  endtask

  task automatic case_enable_glitch(input string name, input real width);
    real rise_time;
    real cycles;
    begin_case(name);
    reset_controller();
    calibrate(31.5 - 20);

    offset = 31.5 - 45;
    after_edge(0.41);
    EN = 1'b0;
    #(width - 1.0);
    check_cleared("cleared_in_glitch");
    #1;
    EN = 1'b1;
    rise_time = $realtime;
    done_time = -1.0;
    wait_done(rise_time, DONE_LIMIT, cycles);
    #(2 * PERIOD);
    check_result(offset);
    end_case();
  endtask

  task automatic case_enable_fall_in_search();
    real rise_time;
    begin_case("enable_fall_in_search");
    reset_controller();
    offset = 31.5 - 45;
    raise_enable(rise_time);
    #(40 * PERIOD);
    wait_cal();
    #(0.3 * PERIOD);
    check("loop_open_before_fall", CAL === 1'b1 && DET_EN === 1'b1, outputs_text());

    EN = 1'b0;
    #10;
    check_cleared("cleared_at_fall");
    #(20 * PERIOD);
    check_cleared("cleared_while_low");

    calibrate(offset);
    end_case();
  endtask

  task automatic case_enable_fall_after_saturation();
    begin_case("enable_fall_after_saturation");
    reset_controller();
    calibrate(40.0);
    check("saturated", SAT === 1'b1, outputs_text());

    after_edge(0.3);
    EN = 1'b0;
    #10;
    check_cleared("cleared_at_fall");
    end_case();
  endtask

  task automatic case_clock_stop(input string name, input logic level);
    logic held;
    logic [5:0] code;
    begin_case(name);
    reset_controller();
    calibrate(31.5 - 27);
    code = TRIM;

    // A different offset would change the code if a new search ran.
    while (CLK !== level)
      #(STEP);
    #(0.1 * PERIOD);
    clock_running = 1'b0;
    offset = 31.5 - 50;
    held = 1'b1;
    repeat (100) begin
      #(2 * PERIOD);
      if (TRIM !== code || DONE !== 1'b1 || CAL !== 1'b0 || DET_EN !== 1'b0)
        held = 1'b0;
    end
    check("held_while_stopped", held, outputs_text());

    #(0.4 * PERIOD);
    clock_running = 1'b1;
    repeat (50) begin
      #(PERIOD);
      if (TRIM !== code || DONE !== 1'b1 || CAL !== 1'b0 || DET_EN !== 1'b0)
        held = 1'b0;
    end
    check("held_after_restart", held, outputs_text());
    end_case();
  endtask

  // bit_index 6 and 7 are never reached. In SEARCH they must send the controller to IDLE, from
  // where the synchronized EN starts a new search at once. The other states never read bit_index.
  task automatic case_bit_index(input logic [2:0] value, input logic [1:0] state, input string state_name);
    real rise_time;
    real deposit_time;
    real cycles;
    begin_case($sformatf("bit_index_%0d_in_%s", value, state_name));
    reset_controller();
    offset = 31.5 - 45;
    raise_enable(rise_time);

    if (state == IDLE) begin
      #(0.2 * PERIOD);
      dut.bit_index = value;
      wait_done(rise_time, DONE_LIMIT, cycles);
    end else if (state == SETTLE) begin
      wait_state(SETTLE);
      dut.bit_index = value;
      wait_done(rise_time, DONE_LIMIT, cycles);
    end else if (state == FINISHED) begin
      wait_done(rise_time, DONE_LIMIT, cycles);
      #(0.3 * PERIOD);
      dut.bit_index = value;
      #(10 * PERIOD);
    end else begin
      #(50 * PERIOD);
      after_edge(0.2);
      dut.bit_index = value;
      deposit_time = $realtime;
      #(PERIOD);
      check("returned_to_idle", dut.state === IDLE && CAL === 1'b0 && DET_EN === 1'b0,
            $sformatf("state %0d, %s", dut.state, outputs_text()));
      done_time = -1.0;
      wait_done(deposit_time, DONE_LIMIT, cycles);
    end

    #(2 * PERIOD);
    check_result(offset);
    end_case();
  endtask

  // cycle 4 to 15 are never reached in SETTLE. The counter runs on and wraps to 3, so FINISHED
  // follows within 16 cycles with the code unchanged.
  task automatic case_settle_cycle(input logic [3:0] value);
    real rise_time;
    real deposit_time;
    real cycles;
    begin_case($sformatf("settle_cycle_%0d", value));
    reset_controller();
    offset = 31.5 - 13;
    raise_enable(rise_time);
    wait_state(SETTLE);
    dut.cycle = value;
    deposit_time = $realtime;
    wait_done(deposit_time, RECOVERY_LIMIT, cycles);
    $display("note %s: DONE %.2f cycles after the deposit, %.2f after EN", case_name, cycles,
             (done_time - rise_time) / PERIOD);
    #(2 * PERIOD);
    check_result(offset);
    end_case();
  endtask

  // MAIN
  initial begin
    case_reset_state();
    watching = 1'b1;

    for (int code = 0; code < 64; code++)
      case_code(code);

    case_offset("beyond_top_positive", 40.0);
    case_offset("beyond_top_negative", -40.0);
    case_offset("far_positive", 200.0);
    case_offset("far_negative", -200.0);
    case_offset("edge_31_32_below", 0.02);
    case_offset("edge_31_32_above", -0.02);
    case_offset("edge_32_33_below", -0.98);
    case_offset("edge_32_33_above", -1.02);
    case_offset("edge_15_16_below", 16.02);
    case_offset("edge_15_16_above", 15.98);

    case_enable_glitch("enable_glitch_after_done", 300.0);
    case_enable_glitch("enable_short_glitch_after_done", 5.0);
    case_enable_fall_in_search();
    case_enable_fall_after_saturation();
    case_clock_stop("clock_stop_low", 1'b0);
    case_clock_stop("clock_stop_high", 1'b1);

    for (int value = 6; value < 8; value++) begin
      case_bit_index(value, IDLE, "idle");
      case_bit_index(value, 2'd1, "search");
      case_bit_index(value, SETTLE, "settle");
      case_bit_index(value, FINISHED, "finished");
    end
    for (int value = 4; value < 16; value++)
      case_settle_cycle(value);

    $display("logic.checks = %0d", checks);
    $display("logic.done_cycles_max = %.2f", worst_done_cycles);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // A hang ends the run without the summary line, which the runner reports as a failure.
  initial begin
    #(100000.0 * PERIOD);
    $display("watchdog: the run passed 100000 cycles");
    $finish;
  end

endmodule
