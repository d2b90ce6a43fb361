// AURIM offset search testbench
`timescale 1ns / 1ps

module aurim_cal_tb;

  // search timing
  localparam int BIT_CLOCKS = 10;
  localparam int ENTRY_CLOCKS = 4;
  localparam int EXIT_CLOCKS = 4;
  localparam int CAL_CLOCKS = ENTRY_CLOCKS + 7 * BIT_CLOCKS;
  localparam int SEARCH_CLOCKS = CAL_CLOCKS + EXIT_CLOCKS;
  localparam real CLOCK_NS = 500.0;

  // clocks at which a search is disturbed
  localparam int ENTRY_AT = ENTRY_CLOCKS / 2;
  localparam int BIT3_AT = ENTRY_CLOCKS + 4 * BIT_CLOCKS - BIT_CLOCKS / 2;
  localparam int BIT0_AT = CAL_CLOCKS - BIT_CLOCKS / 2;
  localparam int EXIT_AT = CAL_CLOCKS + EXIT_CLOCKS / 2;
  localparam int MIDDLE_AT = SEARCH_CLOCKS / 2;

  // macro
  // CMP passes two synchroniser stages, so it must settle within 8 of a bit's 10 clocks.
  // The decision time of 3.75 us leaves half a clock, so a window one clock short fails.
  localparam real DECISION_NS = 3750.0;
  localparam real READY_NS = 1000.0;
  localparam real STEP_MV = 0.155;

  // limits by count
  localparam int WAIT_CLOCKS = 2 * SEARCH_CLOCKS;
  localparam int WATCH_CLOCKS = SEARCH_CLOCKS + 100;
  localparam int WAKE_CLOCKS = 14;
  localparam int RUN_CLOCKS = 200000;

  // offset of the interrupted searches, in mV
  localparam real INTERRUPTED_MV = -3.0;

  logic CLK = 1'b0;
  logic RST_N;
  logic START = 1'b0;
  logic PD = 1'b1;
  logic bias_lost = 1'b0;
  real offset_mv = 0.0;
  real step_mv = STEP_MV;
  logic CMP;
  logic RDY;
  logic CAL;
  logic [6:0] OT;
  logic DONE;
  logic BUSY;

  int failures = 0;
  int cases = 0;
  int failed_cases = 0;
  int case_failures = 0;
  string case_name = "before the first case";
  int clock_count = 0;
  bit checking = 1'b0;
  bit unknown_seen = 1'b0;

  aurim_cal #(
      .BIT_CLOCKS(BIT_CLOCKS),
      .ENTRY_CLOCKS(ENTRY_CLOCKS),
      .EXIT_CLOCKS(EXIT_CLOCKS)
  ) logic_under_test (
      .CLK(CLK),
      .RST_N(RST_N),
      .START(START),
      .CMP(CMP),
      .PD(PD),
      .RDY(RDY),
      .CAL(CAL),
      .OT(OT),
      .DONE(DONE),
      .BUSY(BUSY)
  );

  aurim_macro_model #(
      .DECISION_NS(DECISION_NS),
      .READY_NS(READY_NS)
  ) macro (
      .PD(PD),
      .CAL(CAL),
      .OT(OT),
      .offset_mv(offset_mv),
      .step_mv(step_mv),
      .bias_lost(bias_lost),
      .CMP(CMP),
      .RDY(RDY)
  );

  always #(CLOCK_NS / 2) CLK = !CLK;

  // bookkeeping
  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("logic: FAIL in case %0d (%s): %s", cases, case_name, what);
  endtask

  task automatic end_case();
    if (case_failures > 0) failed_cases++;
    case_failures = 0;
  endtask

  task automatic begin_case(input string name);
    end_case();
    cases++;
    case_name = name;
    $display("logic: case %0d, %s", cases, name);
  endtask

  // Icarus 13 reports some concatenations as unknown under $isunknown, so the reduction XOR is used instead.
  function automatic bit unknown(input logic [9:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // unknown outputs and the run's length
  always @(negedge CLK) begin
    clock_count++;
    if (clock_count > RUN_CLOCKS) begin
      $display("logic: the run passed its limit of %0d clocks in case %0d (%s)", RUN_CLOCKS, cases, case_name);
      $fatal(1, "logic: clock limit");
    end

    // report an unknown output once each time that one appears
    if (checking && unknown({CAL, OT, DONE, BUSY})) begin
      if (!unknown_seen) fail($sformatf("unknown output at %t: CAL %b, OT %b, DONE %b, BUSY %b", $time, CAL, OT, DONE, BUSY));
      unknown_seen = 1'b1;
    end else begin
      unknown_seen = 1'b0;
    end
  end

  // code helpers
  function automatic int code_of(input logic [6:0] pins);
    return $signed(pins);
  endfunction

  function automatic int best_code(input real offset);
    real error;
    real least;
    best_code = -64;
    least = 1.0e9;
    for (int code = -64; code <= 63; code++) begin
      error = offset + STEP_MV * code;
      if (error < 0.0) error = -error;
      if (error < least) begin
        least = error;
        best_code = code;
      end
    end
  endfunction

  // offsets of the good searches before the interruptions, in mV
  function automatic real good_offset(input int index);
    case (index)
      0: return 2.0;
      1: return -1.2;
      2: return 0.55;
      default: return -6.1;
    endcase
  endfunction

  // clock steps
  task automatic clocks(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // pulse START for one clock, which the next rising CLK takes
  task automatic press_start();
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;
  endtask

  task automatic sleep();
    PD = 1'b1;
    clocks(4);
  endtask

  // lower PD and wait until the logic sees RDY
  task automatic wake();
    PD = 1'b0;
    clocks(WAKE_CLOCKS);
    if (RDY !== 1'b1) fail("RDY is still low after the wake");
  endtask

  // check that the logic stays idle at a code, reporting the first clock that differs
  task automatic watch_idle(input int count, input int code, input logic done, input string when);
    for (int n = 0; n < count; n++) begin
      if (CAL !== 1'b0 || BUSY !== 1'b0 || DONE !== done || code_of(OT) != code || unknown(OT)) begin
        fail($sformatf("%s, clock %0d: CAL %b, BUSY %b, DONE %b, OT %0d, expected idle at code %0d with DONE %b",
                       when, n, CAL, BUSY, DONE, code_of(OT), code, done));
        return;
      end
      @(negedge CLK);
    end
  endtask

  // press START and check that the search begins
  task automatic begin_search(input real offset, output bit started);
    offset_mv = offset;
    press_start();
    started = (BUSY === 1'b1 && CAL === 1'b1 && DONE === 1'b0);
    if (!started) fail($sformatf("START was refused: CAL %b, BUSY %b, DONE %b", CAL, BUSY, DONE));
  endtask

  // follow a search to its end; press START again at clock again_at, held with hold_start
  task automatic follow_search(input int again_at, input bit hold_start, output bit finished);
    int busy_clocks;
    int cal_clocks;
    bit done_early;
    busy_clocks = 1;
    cal_clocks = 1;
    done_early = 1'b0;
    while (BUSY === 1'b1 && busy_clocks <= WAIT_CLOCKS) begin
      if (busy_clocks == again_at) START = 1'b1;
      else if (!hold_start) START = 1'b0;
      @(negedge CLK);
      if (BUSY === 1'b1) begin
        busy_clocks++;
        if (CAL === 1'b1) cal_clocks++;
        if (DONE !== 1'b0 && !done_early) begin
          fail($sformatf("DONE is %b during the search, clock %0d", DONE, busy_clocks));
          done_early = 1'b1;
        end
      end
    end

    // check the search's length and the outputs at its end
    finished = (BUSY === 1'b0);
    if (!finished) fail($sformatf("BUSY is still %b after %0d clocks", BUSY, WAIT_CLOCKS));
    else if (busy_clocks != SEARCH_CLOCKS || cal_clocks != CAL_CLOCKS)
      fail($sformatf("BUSY lasted %0d clocks and CAL %0d, expected %0d and %0d", busy_clocks, cal_clocks, SEARCH_CLOCKS,
                     CAL_CLOCKS));
    if (CAL !== 1'b0 || DONE !== 1'b1)
      fail($sformatf("the search ended with CAL %b and DONE %b, expected 0 and 1", CAL, DONE));
  endtask

  // check that a code lies within one step of the best one for the offset
  task automatic check_code(input real offset, input string when);
    int found;
    int best;
    found = code_of(OT);
    best = best_code(offset);
    if (unknown(OT) || found - best > 1 || best - found > 1)
      fail($sformatf("%s: code %0d at %.4f mV, best %0d", when, found, offset, best));
    else $display("logic: code %0d at %.4f mV, best %0d", found, offset, best);
  endtask

  // run a whole search and check its code
  task automatic search(input real offset, input int again_at, input bit hold_start, output int code);
    bit started;
    bit finished;
    begin_search(offset, started);
    if (started) begin
      follow_search(again_at, hold_start, finished);
      check_code(offset, "search");
    end
    code = code_of(OT);
  endtask

  // interrupt a search at clock stop_at by PD or by the bias dropping, then check the restored code
  task automatic interrupt(input real good_offset, input int stop_at, input bit by_powerdown);
    int good;
    bit started;
    search(good_offset, -1, 1'b0, good);
    begin_search(INTERRUPTED_MV, started);
    if (!started) return;
    clocks(stop_at - 1);
    if (BUSY !== 1'b1) fail($sformatf("BUSY is %b at clock %0d, before the interruption", BUSY, stop_at));

    // raise PD or drop the bias, and give the synchronisers their two clocks and the logic one
    if (by_powerdown) PD = 1'b1;
    else bias_lost = 1'b1;
    clocks(3);
    watch_idle(WATCH_CLOCKS, good, 1'b0, "after the interruption");

    // end the interruption and check that the code held
    if (by_powerdown) wake();
    else begin
      bias_lost = 1'b0;
      clocks(4);
    end
    watch_idle(20, good, 1'b0, "after the macro is back");
  endtask

  initial begin
    int code;
    int good;
    real offset;
    bit started;

    $timeformat(-6, 1, " us", 0);
    $display("logic: aurim_cal with %0d clocks a bit, %0d on entry and %0d on exit, %0d a search",
             BIT_CLOCKS, ENTRY_CLOCKS, EXIT_CLOCKS, SEARCH_CLOCKS);
    $display("logic: macro model with a decision time of %.0f ns, RDY %.0f ns after wake, step %.3f mV",
             DECISION_NS, READY_NS, STEP_MV);

    // power-on reset
    begin_case("reset at power-on");
    RST_N = 1'b0;
    #1 checking = 1'b1;
    clocks(3);
    watch_idle(3, 0, 1'b0, "in reset");
    RST_N = 1'b1;
    watch_idle(20, 0, 1'b0, "after reset, asleep");
    wake();
    watch_idle(20, 0, 1'b0, "after reset, awake");

    // every code boundary from both sides, and beyond both ends
    begin_case("offset beyond the top of the range");
    search(STEP_MV * 70.0, -1, 1'b0, code);
    for (int boundary = -64; boundary <= 62; boundary++) begin
      for (int side = 0; side < 2; side++) begin
        offset = -STEP_MV * (boundary + 0.5) + (side ? -0.1 : 0.1) * STEP_MV;
        begin_case($sformatf("boundary %0d to %0d, %.4f mV", boundary, boundary + 1, offset));
        search(offset, -1, 1'b0, code);
      end
    end
    begin_case("offset beyond the bottom of the range");
    search(-STEP_MV * 70.0, -1, 1'b0, code);

    // START during a search
    begin_case("START during the entry wait");
    search(1.3, ENTRY_AT, 1'b0, code);
    begin_case("START during bit 3");
    search(-2.2, BIT3_AT, 1'b0, code);
    begin_case("START during the exit wait");
    search(4.4, EXIT_AT, 1'b0, code);
    begin_case("START held high past the end of a search");
    search(-0.7, MIDDLE_AT, 1'b1, code);
    watch_idle(100, code, 1'b1, "START still high");
    START = 1'b0;
    clocks(2);

    // refused STARTs
    begin_case("START with RDY low");
    search(good_offset(0), -1, 1'b0, good);
    bias_lost = 1'b1;
    clocks(4);
    press_start();
    watch_idle(WATCH_CLOCKS, good, 1'b1, "START with RDY low");
    bias_lost = 1'b0;
    clocks(4);
    watch_idle(10, good, 1'b1, "RDY back");

    begin_case("START during power-down");
    search(good_offset(1), -1, 1'b0, good);
    sleep();
    press_start();
    watch_idle(WATCH_CLOCKS, good, 1'b1, "START in power-down");
    wake();
    watch_idle(10, good, 1'b1, "awake again");

    begin_case("START at the cycle PD falls");
    search(good_offset(2), -1, 1'b0, good);
    sleep();
    PD = 1'b0;
    press_start();
    watch_idle(WATCH_CLOCKS, good, 1'b1, "START as PD falls");

    // interrupted searches
    begin_case("PD during the entry wait");
    interrupt(good_offset(0), ENTRY_AT, 1'b1);
    begin_case("PD during bit 3");
    interrupt(good_offset(1), BIT3_AT, 1'b1);
    begin_case("PD during bit 0");
    interrupt(good_offset(2), BIT0_AT, 1'b1);
    begin_case("PD during the exit wait");
    interrupt(good_offset(3), EXIT_AT, 1'b1);
    begin_case("RDY falling during bit 3");
    interrupt(good_offset(3), BIT3_AT, 1'b0);
    begin_case("RDY falling during the exit wait");
    interrupt(good_offset(0), EXIT_AT, 1'b0);

    // code across a power-down
    begin_case("code held across a power-down");
    search(good_offset(3), -1, 1'b0, good);
    sleep();
    watch_idle(500, good, 1'b1, "asleep");
    wake();
    watch_idle(20, good, 1'b1, "awake again");
    search(good_offset(1), -1, 1'b0, code);

    // resets
    begin_case("reset after a search");
    search(good_offset(0), -1, 1'b0, good);
    #20 RST_N = 1'b0;
    #1 watch_idle(1, 0, 1'b0, "at once in reset");
    clocks(3);
    watch_idle(2, 0, 1'b0, "in reset");
    RST_N = 1'b1;
    watch_idle(20, 0, 1'b0, "after reset");

    begin_case("reset in the middle of a search");
    clocks(4);
    begin_search(INTERRUPTED_MV, started);
    clocks(MIDDLE_AT);
    #20 RST_N = 1'b0;
    #1 watch_idle(1, 0, 1'b0, "at once in reset");
    clocks(3);
    watch_idle(2, 0, 1'b0, "in reset");
    RST_N = 1'b1;
    watch_idle(WATCH_CLOCKS, 0, 1'b0, "after reset");
    search(INTERRUPTED_MV, -1, 1'b0, code);
    end_case();

    // figures
    $display("logic: %0d of %0d cases failed, %0d clocks", failed_cases, cases, clock_count);
    $display("logic_failures = %0d", failures);
    $display("logic_cases = %0d", cases);
    $finish;
  end

endmodule
