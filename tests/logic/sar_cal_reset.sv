// =============================================================================================
// sar_cal_reset.sv  sar_cal leaving an unknown power-up state
// =============================================================================================

`timescale 1ns/1ps

module sar_cal_reset;

  localparam real HALF_PERIOD = 250.0;       // 2 MHz
  localparam int  OUTPUT_BITS = 20;

  logic       clk, rst_n, en, cmp, load;
  logic [6:0] code_in;
  logic [6:0] code, therm;
  logic       cal, calb, cmp_clk, kick, done, pd;

  sar_cal dut (.clk, .rst_n, .en, .cmp, .load, .code_in, .code, .therm, .cal, .calb, .cmp_clk,
               .kick, .done, .pd);

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {code, therm, cal, calb, cmp_clk, kick, done, pd};

  // ---- clock ----------------------------------------------------------------------------
  // A running clock starts from x as well; the stopped clock is held at x, 0 or 1.
  logic clock_run;
  logic clock_hold;
  initial begin
    clock_run  = 1'b0;
    clock_hold = 1'bx;
  end
  always begin
    #(HALF_PERIOD);
    if (clock_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    else           clk = clock_hold;
  end

  // ---- bookkeeping ----------------------------------------------------------------------
  int                     unknowns;          // output bits unknown after reset, over the cases
  logic [OUTPUT_BITS-1:0] seen;              // bits of this case seen unknown
  logic                   armed;             // reset has been asserted in this case
  string                  case_name;

  function automatic string bit_name(int index);
    string names [OUTPUT_BITS] = '{"pd", "done", "kick", "cmp_clk", "calb", "cal",
                                   "therm[0]", "therm[1]", "therm[2]", "therm[3]", "therm[4]",
                                   "therm[5]", "therm[6]",
                                   "code[0]", "code[1]", "code[2]", "code[3]", "code[4]",
                                   "code[5]", "code[6]"};
    return names[index];
  endfunction

  task automatic begin_case(string name);
    case_name = name;
    seen      = '0;
    armed     = 1'b0;
  endtask

  // check(WHEN): every output bit must be 0 or 1; a bit counts once a case
  task automatic check(string when);
    if (!armed) return;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen[i]) begin
        seen[i] = 1'b1;
        unknowns++;
        $display("FAIL reset %s: %s is %b %s", case_name, bit_name(i), outputs[i], when);
      end
    end
  endtask

  // held_check(CYCLES, WHEN): checks at every quarter period for a number of periods
  task automatic held_check(int cycles, string when);
    repeat (4 * cycles) begin
      #(HALF_PERIOD / 2);
      check(when);
    end
  endtask

  // search_check: rst_n and en high with known inputs; every bit stays known until done. A
  // search that never ends counts as one unknown bit, so that a stuck case cannot pass.
  task automatic search_check();
    int edges;
    cmp  = 1'b0;
    load = 1'b0;
    edges = 0;
    while (done !== 1'b1 && edges < 40) begin
      @(posedge clk);
      edges++;
      #(HALF_PERIOD / 2);
      check("during the search after reset");
    end
    if (done !== 1'b1) begin
      unknowns++;
      $display("FAIL reset %s: done not set within 40 cycles after reset", case_name);
    end
    held_check(2, "after done");
  endtask

  // power_up: every input and every flop unknown, the clock as given
  task automatic power_up(logic run, logic hold);
    {rst_n, en, cmp, load} = 4'bxxxx;
    code_in    = 'x;
    clk        = 1'bx;
    clock_hold = hold;
    clock_run  = run;
    force dut.en_s1   = 1'bx;
    force dut.en_s2   = 1'bx;
    force dut.code    = 'x;
    force dut.cal     = 1'bx;
    force dut.kick    = 1'bx;
    force dut.done    = 1'bx;
    force dut.step    = 'x;
    force dut.ones    = 'x;
    force dut.restore = 1'bx;
    force dut.run     = 1'bx;
    force dut.p       = 1'bx;
    force dut.n       = 1'bx;
    #(3 * HALF_PERIOD);
    release dut.en_s1;
    release dut.en_s2;
    release dut.code;
    release dut.cal;
    release dut.kick;
    release dut.done;
    release dut.step;
    release dut.ones;
    release dut.restore;
    release dut.run;
    release dut.p;
    release dut.n;
    #(3 * HALF_PERIOD);
  endtask

  // ---- cases ----------------------------------------------------------------------------
  initial begin
    unknowns = 0;

    // The flops start unknown at time zero by themselves; no force is needed here.
    begin_case("rst_n and en low from time zero, clock stopped low");
    {rst_n, en, cmp, load} = 4'b00xx;
    code_in = 'x;
    clk     = 1'b0;
    clock_hold = 1'b0;
    armed   = 1'b1;
    held_check(3, "with rst_n and en low");
    clock_run = 1'b1;
    {rst_n, en} = 2'b11;
    search_check();

    begin_case("rst_n low, en and clock unknown");
    power_up(1'b0, 1'bx);
    rst_n = 1'b0;
    armed = 1'b1;
    held_check(3, "with rst_n low");
    en = 1'b1;
    clock_run = 1'b1;
    held_check(3, "with rst_n low, clock running");
    rst_n = 1'b1;
    search_check();

    begin_case("en low, rst_n and clock unknown");
    power_up(1'b0, 1'bx);
    en = 1'b0;
    armed = 1'b1;
    held_check(3, "with en low");
    rst_n = 1'b1;
    clock_run = 1'b1;
    held_check(3, "with en low, clock running");
    en = 1'b1;
    search_check();

    begin_case("en low, clock stopped high, other inputs unknown");
    power_up(1'b0, 1'b1);
    en = 1'b0;
    armed = 1'b1;
    held_check(3, "with en low");
    cmp     = 1'b1;
    load    = 1'b1;
    code_in = 7'b1010101;
    rst_n   = 1'b1;
    clock_run = 1'b1;
    en = 1'b1;
    held_check(6, "restoring a code after reset");
    en = 1'b0;
    held_check(1, "with en low again");
    en = 1'b1;
    search_check();

    begin_case("rst_n and en low together, clock stopped low");
    power_up(1'b0, 1'b0);
    {rst_n, en} = 2'b00;
    armed = 1'b1;
    held_check(3, "with rst_n and en low");
    clock_run = 1'b1;
    held_check(3, "with rst_n and en low, clock running");
    en = 1'b1;
    held_check(2, "with rst_n low alone");
    rst_n = 1'b1;
    search_check();

    begin_case("clock running from unknown, rst_n and en unknown, then rst_n low");
    power_up(1'b1, 1'bx);
    #(8 * HALF_PERIOD);
    rst_n = 1'b0;
    armed = 1'b1;
    held_check(3, "with rst_n low, clock running");
    en    = 1'b1;
    rst_n = 1'b1;
    search_check();

    begin_case("rst_n pulse of 1 ns between edges, en high");
    power_up(1'b1, 1'bx);
    en = 1'b1;
    #(HALF_PERIOD / 3);
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    rst_n = 1'b1;
    check("after a 1 ns rst_n pulse");
    search_check();

    begin_case("en low from time zero, rst_n high, clock running");
    power_up(1'b1, 1'bx);
    en = 1'b0;
    rst_n = 1'b1;
    armed = 1'b1;
    held_check(3, "with en low");
    en = 1'b1;
    search_check();

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
