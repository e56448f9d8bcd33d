// Reset test of cal_sar from unknown flops with EN held low.
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam real PERIOD = 10000.0;          // 100 kHz, ns
  localparam real DETECTOR_PERIOD = 27000.0; // DET toggling, unrelated to CLK, ns
  localparam real FIRST_SAMPLE = 20000.0;    // two clock periods after EN falls, ns
  localparam real SAMPLE_STEP = 1000.0;      // ns
  localparam int SAMPLES = 200;
  localparam int CASES = 4;
  localparam int BITS = 10;

  // STIMULUS
  // Case 0: CLK and DET at X. Case 1: CLK toggling, DET at X. Case 2: CLK at X, DET toggling.
  // In these EN stays X until 1 ns and then falls, because a level present from time zero
  // triggers no always block in simulation, while the flops' clear is level-sensitive in silicon.
  // Case 3: EN low from time zero, so only the toggling CLK can clear the flops.
  logic EN;
  logic en_from_start = 1'b0;
  logic [CASES-1:0] enable;
  logic toggling_clock = 1'b0;
  logic toggling_detector = 1'b0;
  logic [CASES-1:0] clock;
  logic [CASES-1:0] detector;

  initial begin
    #1;
    EN = 1'b0;
  end

  always #(PERIOD / 2) toggling_clock = ~toggling_clock;
  always #(DETECTOR_PERIOD / 2) toggling_detector = ~toggling_detector;

  assign clock = {toggling_clock, 1'bx, toggling_clock, 1'bx};
  assign detector = {toggling_detector, toggling_detector, 1'bx, 1'bx};
  assign enable = {en_from_start, EN, EN, EN};

  // CONTROLLERS
  logic [BITS-1:0] outputs [CASES];

  for (genvar k = 0; k < CASES; k++) begin : scenario
    cal_sar dut (
      .CLK    (clock[k]),
      .EN     (enable[k]),
      .DET    (detector[k]),
      .TRIM   (outputs[k][5:0]),
      .CAL    (outputs[k][6]),
      .DET_EN (outputs[k][7]),
      .DONE   (outputs[k][8]),
      .SAT    (outputs[k][9])
    );
  end

  // CHECK
  function automatic string bit_name(input int index);
    case (index)
      6: bit_name = "CAL";
      7: bit_name = "DET_EN";
      8: bit_name = "DONE";
      9: bit_name = "SAT";
      default: bit_name = $sformatf("TRIM[%0d]", index);
    endcase
  endfunction

  logic [BITS-1:0] unknown [CASES];
  int count = 0;

  initial begin
    for (int k = 0; k < CASES; k++)
      unknown[k] = '0;

    #(FIRST_SAMPLE);
    repeat (SAMPLES) begin
      for (int k = 0; k < CASES; k++)
        for (int b = 0; b < BITS; b++)
          if (outputs[k][b] !== 1'b0 && outputs[k][b] !== 1'b1)
            unknown[k][b] = 1'b1;
      #(SAMPLE_STEP);
    end

    for (int k = 0; k < CASES; k++)
      for (int b = 0; b < BITS; b++)
        if (unknown[k][b]) begin
          count++;
          $display("UNKNOWN case_%0d.%s", k, bit_name(b));
        end
    $display("reset.checked_outputs = %0d", CASES * BITS);
    $display("reset.unknown_outputs = %0d", count);
    $finish;
  end

endmodule
