// Single-vector wrapper of cal_sar for the ngspice d_cosim bridge.
module cal_sar_cosim (
  input  logic [2:0] inputs,   // {DET, EN, CLK}
  output logic [9:0] outputs   // {SAT, DONE, DET_EN, CAL, TRIM[5:0]}
);

  cal_sar controller (
    .CLK    (inputs[0]),
    .EN     (inputs[1]),
    .DET    (inputs[2]),
    .TRIM   (outputs[5:0]),
    .CAL    (outputs[6]),
    .DET_EN (outputs[7]),
    .DONE   (outputs[8]),
    .SAT    (outputs[9])
  );

endmodule
