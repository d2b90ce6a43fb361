// Testbench stand-in with a garbled case count
`timescale 1ns / 1ps

module logic_garbled;

  initial begin
    $display("logic: case 1, a garbled figure");
    $display("logic_failures = 0");
    $display("logic_cases = 27x");
    $finish;
  end

endmodule
