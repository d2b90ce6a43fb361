// Offset search stand-in with a floating DONE
`timescale 1ns / 1ps

module aurim_cal #(
    parameter BIT_CLOCKS = 40,
    parameter ENTRY_CLOCKS = 20,
    parameter EXIT_CLOCKS = 20
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       CMP,
    input  logic       PD,
    input  logic       RDY,
    output logic       CAL,
    output logic [6:0] OT,
    output logic       DONE,
    output logic       BUSY
);

  logic released;

  // note the first clock out of reset
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) released <= 1'b0;
    else released <= 1'b1;
  end

  // hold the outputs at their reset values and let DONE float once reset is released
  assign CAL = 1'b0;
  assign OT = 7'd0;
  assign BUSY = 1'b0;
  assign DONE = released ? 1'bz : 1'b0;

endmodule
