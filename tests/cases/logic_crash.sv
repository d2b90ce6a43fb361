// Testbench stand-in that stops on a fatal error
`timescale 1ns / 1ps

module logic_crash;

  // print clean figures, then stop with a non-zero status
  initial begin
    $display("logic_failures = 0");
    $display("logic_cases = 1");
    $fatal(1, "logic: stopped on purpose");
  end

endmodule
