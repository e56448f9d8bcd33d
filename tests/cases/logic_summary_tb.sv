module logic_summary_tb;
  initial begin
    $display("FAIL first.trim: TRIM 1, expected 2");
    $display("FAIL first.sat: SAT 1 with code 2");
    $display("FAIL second.done: DONE 0");
    $display("logic.checks = 12");
    $display("logic.failures = 3");
    $finish;
  end
endmodule
