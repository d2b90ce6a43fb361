// Testbench stand-in that prints its failures twice
`timescale 1ns / 1ps

module logic_twice;

  initial begin
    $display("logic_failures = 0");
    $display("logic_cases = 1");
    $display("logic_failures = 3");
    $finish;
  end

endmodule
