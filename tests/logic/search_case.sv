// =============================================================================================
// search_case.sv  one checked calibration of the model
// =============================================================================================

`timescale 1ns/1ps

module search_case #(
    parameter      NAME          = "search",
    parameter int  SCENARIO      = 0,        // see the scenario codes below
    parameter real OFFSET_CODE   = 40.4,     // untrimmed offset, as the code that cancels it
    parameter real TRIM_STEP     = 0.19e-3,  // V a code
    parameter real CMP_NOISE     = 0.0,      // input-referred rms (V)
    parameter int  NOISE_SEED    = 1,
    parameter int  STORED_CODE   = 0,        // code_in for a restore
    parameter real EN_AT_NS      = 1130.0    // en rises here, away from the clock's edges
) (
    output int   failures,
    output int   votes_one,                  // bit-0 decisions that said cmp = 1, -1 if none
    output logic finished
);

  // ---- scenario codes -------------------------------------------------------------------------
  localparam int SEARCH     = 0;             // one calibration
  localparam int TONE       = 1;             // a tone and a DC level at the input throughout
  localparam int EN_PULSE   = 2;             // en low for 100 ns mid-search, then a fresh one
  localparam int RESET      = 3;             // rst_n low for 100 ns mid-search, then a fresh one
  localparam int CLOCK_STOP = 4;             // clock stopped 20 us mid-search, then resumed
  localparam int RESTORE    = 5;             // load high at enable with a stored code

  // ---- the bench's own figures -------------------------------------------------------------------
  localparam real HALF_PERIOD  = 250.0;      // 2 MHz clock
  localparam real STAGE_GAIN   = 2.37;
  localparam real VDD          = 1.2;
  localparam real INPUT_CM     = 0.40;
  localparam real TONE_PEAK    = 5.0e-3;
  localparam real TONE_DC      = 2.0e-3;
  localparam real CAL_TIME_MAX = 10000.0;    // ns from en to done
  localparam real RESTORE_MAX  = 2000.0;     // ns from en to done with load
  localparam int  SEARCH_EDGES = 40;         // a search that has not set its MSB by then is lost
  localparam real STOP_NS      = 20000.0;
  localparam real HOLD_NS      = 5000.0;     // watched after done

  // The model's trim is zero at code 63.75 while cal is high and at 63.25 once the rounding cell
  // moves it as cal falls, so an offset cancelled at OFFSET_CODE after calibration is set
  // against code 63.25.
  localparam real ZERO_CODE    = 63.25;
  localparam real INPUT_OFFSET = -TRIM_STEP * (OFFSET_CODE - ZERO_CODE);

  // ---- device ---------------------------------------------------------------------------------
  real        vdd, vss, inp, inn, iref;
  logic       en, rst_n, clk, load;
  logic [6:0] code_in;
  logic       dout, done, cmp;
  logic [6:0] code;
  real        op, on, op1, on1, vcm, rssi;

  siatrim #(
      .STAGE_GAIN   (STAGE_GAIN),
      .INPUT_OFFSET (INPUT_OFFSET),
      .TRIM_STEP    (TRIM_STEP),
      .CMP_NOISE    (CMP_NOISE),
      .NOISE_SEED   (NOISE_SEED)
  ) dut (
      .vdd, .vss, .inp, .inn, .iref, .en, .rst_n, .clk, .load, .code_in, .dout, .done, .code,
      .cmp, .op, .on, .op1, .on1, .vcm, .rssi);

  logic cal, cmp_clk, pd;
  assign cal     = dut.logic_core.cal;
  assign cmp_clk = dut.logic_core.cmp_clk;
  assign pd      = dut.logic_core.pd;

  // ---- clock ----------------------------------------------------------------------------------
  logic clock_on;
  initial begin
    clk      = 1'b0;
    clock_on = 1'b1;
  end
  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // ---- input ----------------------------------------------------------------------------------
  // The tone peaks at the comparator's decisions, the clock's falling edges.
  logic tone_on;
  real  differential;
  initial tone_on = 1'b0;
  always #1 begin
    differential = tone_on ? TONE_DC + TONE_PEAK * $cos(2.0 * 3.14159265358979 * ($realtime
                             - 2.0 * HALF_PERIOD) / (4.0 * HALF_PERIOD))
                           : 0.0;
    inp = INPUT_CM + differential / 2.0;
    inn = INPUT_CM - differential / 2.0;
  end

  // ---- watchers -------------------------------------------------------------------------------
  int comparator_clocks, cal_rises;
  initial begin
    comparator_clocks = 0;
    cal_rises         = 0;
  end
  always @(posedge cmp_clk) comparator_clocks++;
  always @(posedge cal)     cal_rises++;

  // ---- bookkeeping ----------------------------------------------------------------------------
  real done_after;                           // ns from the last rising en to done

  task automatic fail(string message);
    failures++;
    $display("FAIL %0s: %0s, at %0.1f ns", NAME, message, $realtime);
  endtask

  // expected_code: the nearest code to OFFSET_CODE, within the trim's range
  function automatic int expected_code();
    int nearest;
    nearest = $rtoi(OFFSET_CODE + 0.5);
    if (OFFSET_CODE < 0.0) nearest = 0;
    if (nearest > 127)     nearest = 127;
    return nearest;
  endfunction

  // ---- the search rebuilt from the comparator's decisions -------------------------------------
  // follow_search(START, FOUND): waits for the MSB's trial code, then reads cmp at every edge at
  // which the logic reads it and checks the code after each edge. done must come with the fifth
  // vote.
  task automatic follow_search(input real start, output logic [6:0] found);
    logic [6:0] expected;
    int         edges;
    int         ones;

    edges = 0;
    while (code !== 7'b1000000 && edges < SEARCH_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
      if (done !== 1'b0) fail("done set before the search");
    end
    if (code !== 7'b1000000) begin
      fail("the MSB's trial code 1000000 never set");
      found = code;
      return;
    end
    if (cal !== 1'b1) fail("cal low during the search");

    // the first comparator cycle is not read
    expected = 7'b1000000;
    @(posedge clk);
    #1;
    if (code !== expected) fail($sformatf("code %b changed by the unread decision", code));

    for (int b = 6; b >= 1; b--) begin
      @(posedge clk);
      expected[b]     = ~cmp;
      expected[b - 1] = 1'b1;
      #1;
      if (code !== expected) fail($sformatf("bit %0d: code %b, %b expected", b, code, expected));
      if (done !== 1'b0)     fail($sformatf("done set at bit %0d", b));
    end

    ones = 0;
    for (int vote = 1; vote <= 5; vote++) begin
      @(posedge clk);
      ones += (cmp === 1'b1);
      if (cmp !== 1'b0 && cmp !== 1'b1) fail("cmp unknown at a vote");
      #1;
      if (vote < 5 && done !== 1'b0) fail($sformatf("done set at vote %0d", vote));
    end
    expected[0] = (ones < 3);
    votes_one   = ones;

    if (done !== 1'b1)     fail("done not set with the fifth vote");
    if (code !== expected) fail($sformatf("bit 0 after %0d of 5 votes for cmp high: code %b, %b expected",
                                          ones, code, expected));
    done_after = $realtime - 1.0 - start;
    if (done_after > CAL_TIME_MAX && SCENARIO != CLOCK_STOP)
      fail($sformatf("done %0.1f ns after en", done_after));
    found = code;
  endtask

  // after_done(FOUND): done held, cal low and the comparator clock idle; the residual input-
  // referred offset within half a step with the input at rest
  task automatic after_done(input logic [6:0] found, input logic check_residual);
    int  clocks;
    real residual;

    clocks = comparator_clocks;
    repeat (10) begin
      #(HOLD_NS / 10.0);
      if (done !== 1'b1)     fail("done fell after done");
      if (cal !== 1'b0)      fail("cal high after done");
      if (cmp_clk !== 1'b0)  fail("cmp_clk high after done");
      if (code !== found)    fail($sformatf("code moved from %b to %b after done", found, code));
    end
    if (comparator_clocks != clocks)
      fail($sformatf("%0d comparator clocks after done", comparator_clocks - clocks));

    if (check_residual) begin
      residual = (op1 - on1) / STAGE_GAIN;
      if (residual > TRIM_STEP / 2.0 * 1.01 || residual < -TRIM_STEP / 2.0 * 1.01)
        fail($sformatf("residual offset %0.4f mV with code %0d, half a step is %0.4f mV",
                       residual * 1.0e3, found, TRIM_STEP / 2.0 * 1.0e3));
    end
  endtask

  // cleared(WHAT): the off state within 1 ns of en or rst_n falling
  task automatic cleared(string what);
    #1;
    if (code !== 7'd0)     fail($sformatf("code %b 1 ns after %0s fell", code, what));
    if (done !== 1'b0)     fail($sformatf("done high 1 ns after %0s fell", what));
    if (cal !== 1'b0)      fail($sformatf("cal high 1 ns after %0s fell", what));
    if (cmp_clk !== 1'b0)  fail($sformatf("cmp_clk high 1 ns after %0s fell", what));
    if (pd !== 1'b1)       fail($sformatf("pd low 1 ns after %0s fell", what));
  endtask

  // ---- stimulus -------------------------------------------------------------------------------
  initial begin
    logic [6:0] found;
    real        start;
    int         clocks;

    failures   = 0;
    votes_one  = -1;
    done_after = -1.0;
    finished  = 1'b0;
    vdd       = VDD;
    vss       = 0.0;
    iref      = 10.0e-6;
    en        = 1'b0;
    rst_n     = 1'b1;
    load      = (SCENARIO == RESTORE);
    code_in   = 7'(STORED_CODE);
    tone_on   = (SCENARIO == TONE);

    #(EN_AT_NS);
    en    = 1'b1;
    start = $realtime;

    case (SCENARIO)

      // a search interrupted after the MSB's decision, between edges
      EN_PULSE, RESET: begin
        wait (code === 7'b1000000);
        repeat (4) @(posedge clk);
        #(HALF_PERIOD * 0.4);
        if (SCENARIO == EN_PULSE) en = 1'b0;
        else                      rst_n = 1'b0;
        cleared(SCENARIO == EN_PULSE ? "en" : "rst_n");
        #99;
        en    = 1'b1;
        rst_n = 1'b1;
        start = $realtime;
        follow_search(start, found);
        if (found !== 7'(expected_code()))
          fail($sformatf("code %0d after the fresh search, %0d expected", found, expected_code()));
        after_done(found, 1'b1);
      end

      // the clock held high after the edge that reads bit 4
      CLOCK_STOP: begin
        fork
          follow_search(start, found);
          begin
            logic [6:0] held;
            wait (code === 7'b1000000);
            repeat (4) @(posedge clk);
            #1;
            clock_on = 1'b0;
            held     = code;
            repeat (20) begin
              #(STOP_NS / 20.0);
              if (done !== 1'b0) fail("done set with the clock stopped");
              if (code !== held) fail($sformatf("code moved from %b to %b with the clock stopped",
                                                held, code));
            end
            clock_on = 1'b1;
          end
        join
        if (found !== 7'(expected_code()))
          fail($sformatf("code %0d after the stop, %0d expected", found, expected_code()));
        after_done(found, 1'b1);
      end

      RESTORE: begin
        clocks = comparator_clocks;
        while (done !== 1'b1 && $realtime - start < 4.0 * RESTORE_MAX) #1;
        done_after = $realtime - start;
        if (done !== 1'b1 || done_after > RESTORE_MAX)
          fail($sformatf("done not within %0.0f ns of en with load", RESTORE_MAX));
        if (code !== 7'(STORED_CODE))
          fail($sformatf("code %b restored, %b stored", code, 7'(STORED_CODE)));
        after_done(7'(STORED_CODE), 1'b0);
        if (cal_rises != 0)                fail("cal rose in a restore");
        if (comparator_clocks != clocks)   fail("the comparator was clocked in a restore");
      end

      // SEARCH and TONE
      default: begin
        follow_search(start, found);
        if (CMP_NOISE == 0.0 && found !== 7'(expected_code()))
          fail($sformatf("code %0d for an offset at code %0.2f, %0d expected", found,
                         OFFSET_CODE, expected_code()));
        #(HALF_PERIOD);
        tone_on = 1'b0;
        after_done(found, 1'b1);
      end
    endcase

    $display("case %0s: code %0d, done %0.2f us after en, %0d failed checks", NAME, code,
             done_after / 1000.0, failures);
    finished = 1'b1;
  end

endmodule
