// AURIM offset search in d_cosim
`timescale 1ns / 1ps

// Carry the logic's pins in one input and one output vector, since the code model's
// generator reorders named ports. ngspice lists a vector's bits from the top down.
module aurim_cal_cosim (
    input  logic [5:0] pins_in,
    output logic [9:0] pins_out
);

  logic       clock;
  logic       reset_n;
  logic       start;
  logic       comparator;
  logic       powerdown;
  logic       ready;
  logic       cal;
  logic [6:0] trim;
  logic       done;
  logic       busy;

  assign {clock, reset_n, start, comparator, powerdown, ready} = pins_in;
  assign pins_out = {cal, trim, done, busy};

  aurim_cal search (
      .CLK  (clock),
      .RST_N(reset_n),
      .START(start),
      .CMP  (comparator),
      .PD   (powerdown),
      .RDY  (ready),
      .CAL  (cal),
      .OT   (trim),
      .DONE (done),
      .BUSY (busy)
  );

endmodule
