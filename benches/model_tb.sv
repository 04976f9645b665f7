// =============================================================================================
// model_tb.sv  the model restoring a found code, and searching its own
// =============================================================================================

`timescale 1ns/1ps

module model_tb #(
    parameter real STAGE_GAIN    = 2.37,
    parameter real STAGE_POLE_HZ = 100.0e6,
    parameter real STAGE_SWING   = 0.38,
    parameter real INPUT_OFFSET  = 0.0,
    parameter real TRIM_STEP     = 0.19e-3,
    parameter real FILTER_TAU_NS = 200.0,
    parameter real CMP_OFFSET    = 0.0,
    parameter real CMP_NOISE     = 0.0,
    parameter int  NOISE_SEED    = 1,
    parameter real SLICER_OFFSET = 0.0,
    parameter real TIME_STEP_NS  = 0.1,
    parameter int  FOUND_CODE    = 64,
    parameter real VDD           = 1.2,
    parameter real TONE_V        = 5.0e-3,  // peak
    parameter real TONE_HZ       = 2.0e6,
    parameter real CAL_LEVEL_V   = 2.0e-3   // rides on the tone through calibration
);

  // ---- timeline (ns), as in the whole-circuit bench -------------------------------------------
  localparam real T_EN    = 225.0;
  localparam real T_LEVEL = 9800.0;          // the level is removed
  localparam real T_STOP  = 9900.0;          // the clock stops low
  localparam real T_TONE  = 10120.0;         // four tone periods from here
  localparam real T_END   = 12120.0;
  localparam real PI      = 3.14159265358979;

  // ---- sources ------------------------------------------------------------------------------
  real  vdd = VDD, vss = 0.0, iref = 10.0e-6;
  real  vid, inp, inn;
  logic en = 1'b0, rst_n = 1'b1, clk = 1'b0;
  logic load_restored = 1'b1, load_searched = 1'b0;
  logic [6:0] stored = 7'(FOUND_CODE);

  // The tone's peak can also be set at run time (+tone_v=VOLTS), so that one build serves many
  // levels.
  real tone_v;
  initial if (!$value$plusargs("tone_v=%f", tone_v)) tone_v = TONE_V;

  always #(TIME_STEP_NS) begin
    if ($realtime < T_TONE)
      vid = ($realtime < T_LEVEL ? CAL_LEVEL_V : 0.0)
            + tone_v * $sin(2.0 * PI * TONE_HZ * ($realtime - T_TONE) * 1.0e-9);
    else if ($realtime < T_END)
      vid = tone_v * $sin(2.0 * PI * TONE_HZ * ($realtime - T_TONE) * 1.0e-9);
    else
      vid = 0.0;
    inp = 0.4 + vid / 2.0;
    inn = 0.4 - vid / 2.0;
  end

  initial #(T_EN) en = 1'b1;

  // rises at 100 ns + k 500 ns, falls 250 ns later, held low from T_STOP
  initial begin
    #100.0;
    while ($realtime < T_STOP) begin
      clk = 1'b1;
      #250.0 clk = 1'b0;
      #250.0;
    end
  end

  // ---- the two dies of one sample -------------------------------------------------------------
  logic       dout_r, done_r, cmp_r, dout_s, done_s, cmp_s;
  logic [6:0] code_r, code_s;
  real        op_r, on_r, op1_r, on1_r, vcm_r, rssi_r;
  real        op_s, on_s, op1_s, on1_s, vcm_s, rssi_s;

  siatrim #(
      .STAGE_GAIN(STAGE_GAIN), .STAGE_POLE_HZ(STAGE_POLE_HZ), .STAGE_SWING(STAGE_SWING),
      .INPUT_OFFSET(INPUT_OFFSET), .TRIM_STEP(TRIM_STEP), .FILTER_TAU_NS(FILTER_TAU_NS),
      .CMP_OFFSET(CMP_OFFSET), .CMP_NOISE(CMP_NOISE), .NOISE_SEED(NOISE_SEED),
      .SLICER_OFFSET(SLICER_OFFSET), .TIME_STEP_NS(TIME_STEP_NS))
  restored (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .iref(iref), .en(en), .rst_n(rst_n),
      .clk(clk), .load(load_restored), .code_in(stored), .dout(dout_r), .done(done_r),
      .code(code_r), .cmp(cmp_r), .op(op_r), .on(on_r), .op1(op1_r), .on1(on1_r),
      .vcm(vcm_r), .rssi(rssi_r));

  siatrim #(
      .STAGE_GAIN(STAGE_GAIN), .STAGE_POLE_HZ(STAGE_POLE_HZ), .STAGE_SWING(STAGE_SWING),
      .INPUT_OFFSET(INPUT_OFFSET), .TRIM_STEP(TRIM_STEP), .FILTER_TAU_NS(FILTER_TAU_NS),
      .CMP_OFFSET(CMP_OFFSET), .CMP_NOISE(CMP_NOISE), .NOISE_SEED(NOISE_SEED),
      .SLICER_OFFSET(SLICER_OFFSET), .TIME_STEP_NS(TIME_STEP_NS))
  searched (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .iref(iref), .en(en), .rst_n(rst_n),
      .clk(clk), .load(load_searched), .code_in(7'd0), .dout(dout_s), .done(done_s),
      .code(code_s), .cmp(cmp_s), .op(op_s), .on(on_s), .op1(op1_s), .on1(on1_s),
      .vcm(vcm_s), .rssi(rssi_s));

  // ---- tone window to a file ------------------------------------------------------------------
  // Sampled half a step after each update, so that every row holds settled values. The time is
  // read into a variable first: Verilator 5 truncates $realtime to whole units in a product.
  int  file;
  real now;
  initial begin
    file = $fopen("model.txt", "w");
    $fdisplay(file, "time dout_restored dout_searched");
    #(T_TONE - TIME_STEP_NS / 2.0);
    while ($realtime <= T_END + TIME_STEP_NS) begin
      now = $realtime;
      $fdisplay(file, "%.6e %0d %0d", now * 1.0e-9, dout_r, dout_s);
      #(TIME_STEP_NS);
    end
    $fclose(file);

    $display("code_restored = %0d", code_r);
    $display("code_model = %0d", code_s);
    $display("done_restored = %0d", done_r);
    $display("done_model = %0d", done_s);
    $display("t_tone_us = %.6f", T_TONE * 1.0e-3);
    $display("t_end_us = %.6f", T_END * 1.0e-3);
    $finish;
  end

endmodule
