// AURIM offset search
`timescale 1ns / 1ps

module aurim_cal #(
    parameter BIT_CLOCKS = 10,
    parameter ENTRY_CLOCKS = 4,
    parameter EXIT_CLOCKS = 4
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

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] RELEASE = 2'd2;

  // The search works on the offset-binary code, code + 64, whose trim is monotonic from 0 to 127.
  // Its middle, 64, is the code 0 that adds no trim current.
  localparam logic [6:0] NO_TRIM = 7'd64;
  localparam COUNT_WIDTH = $clog2(ENTRY_CLOCKS + BIT_CLOCKS + EXIT_CLOCKS + 1);

  logic [1:0] comparator_sync;
  logic [1:0] powerdown_sync;
  logic [1:0] ready_sync;
  logic       start_seen;
  logic [1:0] state;
  logic [2:0] bit_index;
  logic [COUNT_WIDTH-1:0] count;
  logic [6:0] trial;
  logic [6:0] good;

  wire comparator_high = comparator_sync[1];
  wire powered_down = powerdown_sync[1];
  wire ready = ready_sync[1];
  wire start_rise = START && !start_seen;
  wire abort = powered_down || !ready;

  // synchronise the macro's outputs and PD
  // PD resets high and RDY low, so that no search starts before both are seen.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      comparator_sync <= 2'b00;
      powerdown_sync <= 2'b11;
      ready_sync <= 2'b00;
    end else begin
      comparator_sync <= {comparator_sync[0], CMP};
      powerdown_sync <= {powerdown_sync[0], PD};
      ready_sync <= {ready_sync[0], RDY};
    end
  end

  // search, one bit at a time from the top
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_seen <= 1'b0;
      state <= IDLE;
      bit_index <= 3'd6;
      count <= '0;
      trial <= NO_TRIM;
      good <= NO_TRIM;
      CAL <= 1'b0;
      DONE <= 1'b0;
      BUSY <= 1'b0;
    end else begin
      start_seen <= START;
      case (state)
        IDLE: begin
          // start on a rising START, only with the macro awake and ready
          if (start_rise && ready && !powered_down) begin
            state <= SEARCH;
            bit_index <= 3'd6;
            count <= ENTRY_CLOCKS + BIT_CLOCKS - 1;
            trial <= 7'b1000000;
            CAL <= 1'b1;
            DONE <= 1'b0;
            BUSY <= 1'b1;
          end
        end

        SEARCH: begin
          if (abort) begin
            // restore the last good code and leave DONE low
            state <= IDLE;
            trial <= good;
            CAL <= 1'b0;
            BUSY <= 1'b0;
          end else if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            // clear the trial bit when CMP says that the offset is positive, then try the next bit
            if (comparator_high) trial[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= RELEASE;
              count <= EXIT_CLOCKS - 1;
              CAL <= 1'b0;
            end else begin
              trial[bit_index-1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              count <= BIT_CLOCKS - 1;
            end
          end
        end

        RELEASE: begin
          if (abort) begin
            state <= IDLE;
            trial <= good;
            BUSY <= 1'b0;
          end else if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            // keep the code found once the loop has settled on it
            state <= IDLE;
            good <= trial;
            DONE <= 1'b1;
            BUSY <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // drive the trim pins in two's complement, OT6 the sign
  assign OT = {~trial[6], trial[5:0]};

endmodule
