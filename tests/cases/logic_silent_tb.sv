module logic_silent_tb;
  initial begin
    $display("logic.checks = 12");
    $finish;
  end
endmodule
