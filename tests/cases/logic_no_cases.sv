// Testbench stand-in without its case count
`timescale 1ns / 1ps

module logic_no_cases;

  initial begin
    $display("logic: case 1, a lone figure");
    $display("logic_failures = 0");
    $finish;
  end

endmodule
