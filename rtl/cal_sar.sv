// Successive-approximation offset trim controller for luzsensetrim.
module cal_sar (
  input  logic       CLK,
  input  logic       EN,      // asynchronous, low clears every flop
  input  logic       DET,     // detector, asynchronous to CLK
  output logic [5:0] TRIM,
  output logic       CAL,
  output logic       DET_EN,
  output logic       DONE,
  output logic       SAT
);

  localparam logic [1:0] IDLE     = 2'd0;
  localparam logic [1:0] SEARCH   = 2'd1;
  localparam logic [1:0] SETTLE   = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [3:0] DECISION_LAST = 4'd15;  // 16 cycles a decision
  localparam logic [3:0] PRESET_LAST = 4'd1;     // first 2 cycles of a decision in closed loop
  localparam logic [3:0] SETTLE_LAST = 4'd3;     // 4 cycles of closed-loop settling

  logic [1:0] state;
  logic [2:0] bit_index;
  logic [3:0] cycle;
  logic [5:0] code;
  logic       calibrating;
  logic       loop_open;
  logic       finished;
  logic       saturated;
  logic       en_meta, en_sync;
  logic       det_meta, det_sync;

  // SYNCHRONIZERS
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      det_meta <= 1'b0;
      det_sync <= 1'b0;
    end else begin
      det_meta <= DET;
      det_sync <= det_meta;
    end
  end

  // SEARCH
  // A set bit raises OUT, so a high detector clears the trial bit. Each decision begins with
  // CAL low for two cycles, which closes the loop and brings the amplifier out of the rail that
  // the last decision left it at. Otherwise the slow recovery from that rail decides trials
  // within a fraction of an LSB of the null.
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      state       <= IDLE;
      bit_index   <= 3'd5;
      cycle       <= 4'd0;
      code        <= MID_SCALE;
      calibrating <= 1'b0;
      loop_open   <= 1'b0;
      finished    <= 1'b0;
      saturated   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (en_sync) begin
            state       <= SEARCH;
            bit_index   <= 3'd5;
            cycle       <= 4'd0;
            code        <= MID_SCALE;
            calibrating <= 1'b1;
          end
        end

        SEARCH: begin
          if (bit_index > 3'd5) begin
            state       <= IDLE;
            calibrating <= 1'b0;
            loop_open   <= 1'b0;
          end else if (cycle == DECISION_LAST) begin
            cycle     <= 4'd0;
            loop_open <= 1'b0;
            if (det_sync)
              code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state       <= SETTLE;
              calibrating <= 1'b0;
            end else begin
              bit_index             <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
          end else begin
            cycle <= cycle + 4'd1;
            if (cycle == PRESET_LAST)
              loop_open <= 1'b1;
          end
        end

        SETTLE: begin
          if (cycle == SETTLE_LAST) begin
            state     <= FINISHED;
            finished  <= 1'b1;
            saturated <= (code == 6'd0) || (code == 6'd63);
          end else begin
            cycle <= cycle + 4'd1;
          end
        end

        default: ;  // FINISHED holds until EN falls
      endcase
    end
  end

  assign TRIM   = code;
  assign CAL    = loop_open;
  assign DET_EN = calibrating;
  assign DONE   = finished;
  assign SAT    = saturated;

endmodule
