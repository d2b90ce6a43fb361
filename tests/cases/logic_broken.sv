// Testbench stand-in that does not compile
`timescale 1ns / 1ps

module logic_broken;

  initial begin
    $display("logic_failures = 0")
    $display("logic_cases = 1");
  end

endmodule
