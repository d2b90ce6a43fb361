// AURIM behavioural macro
`timescale 1ns / 1ps

module aurim_macro_model #(
    parameter real DECISION_NS = 2240.0,
    parameter real READY_NS = 1000.0
) (
    input  logic       PD,
    input  logic       CAL,
    input  logic [6:0] OT,
    input  real        offset_mv,
    input  real        step_mv,
    input  logic       bias_lost,
    output logic       CMP,
    output logic       RDY
);

  logic awake;
  logic positive;
  logic settled = 1'b0;

  // wake
  // RDY rises READY_NS after PD falls, and a wake shorter than that never raises it.
  assign #(READY_NS, 0) awake = !PD;
  assign RDY = awake && !bias_lost;

  // comparator
  always_comb positive = CAL && RDY && (offset_mv + step_mv * $signed(OT) > 0.0);

  // follow each change after the whole decision time, as from the opposite decision
  always @(positive) settled <= #(DECISION_NS) positive;

  // pull CMP low at once in power-down and without bias
  assign CMP = settled && RDY;

endmodule
