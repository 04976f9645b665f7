// =============================================================================================
// model_rssi_tb.sv  the model's rssi over a list of tone levels
// =============================================================================================

`timescale 1ns/1ps

module model_rssi_tb #(
    parameter real STAGE_GAIN      = 2.37,
    parameter real STAGE_POLE_HZ   = 100.0e6,
    parameter real STAGE_SWING     = 0.38,
    parameter real STAGE_STARVE_V  = 1.0e3,
    parameter real STAGE1_SWING    = 0.38,
    parameter real STAGE1_STARVE_V = 1.0e3,
    parameter real INPUT_OFFSET    = 0.0,
    parameter real TRIM_STEP       = 0.19e-3,
    parameter int  FOUND_CODE      = 64,
    parameter real DET_CURRENT     = 1.25e-6,
    parameter real DET_RATIO       = 9.0,
    parameter real DET_VT          = 35.0e-3,
    parameter real ATT_CURRENT     = 1.25e-6,
    parameter real ATT_RATIO       = 9.0,
    parameter real ATT_VT          = 88.0e-3,
    parameter real LOAD_OHM        = 80.0e3,
    parameter real LOAD_COMPRESSION_OHM = 0.0,
    parameter real LOAD_TAU1_NS    = 300.0,
    parameter real LOAD_TAU2_NS    = 300.0,
    parameter real TIME_STEP_NS    = 0.1,
    parameter real DC_V            = 0.15e-3,  // from the input that centres the chain
    parameter real TONE_HZ         = 2.0e6,
    parameter int  SETTLE_PERIODS  = 8,        // each level held this long before its average
    parameter int  AVERAGE_PERIODS = 4
);

  // ---- timeline (ns) --------------------------------------------------------------------------
  localparam real T_EN    = 225.0;
  localparam real T_START = 2500.0;          // the restore is done; the first level starts
  localparam real PI      = 3.14159265358979;
  localparam int  STEPS   = int'(1.0e9 / TONE_HZ / TIME_STEP_NS);   // updates a tone period

  // ---- levels, one peak voltage a line of levels.txt --------------------------------------------
  real levels [$];
  real value;
  int  file;

  initial begin
    file = $fopen("levels.txt", "r");
    if (file == 0) begin
      $display("model_rssi_tb: no levels.txt");
      $finish;
    end
    while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
    $fclose(file);
  end

  // ---- sources --------------------------------------------------------------------------------
  real  vdd = 1.2, vss = 0.0, iref = 10.0e-6;
  real  level = 0.0;
  real  vid, inp, inn;
  logic en = 1'b0, rst_n = 1'b1, clk = 1'b0, load = 1'b1;

  always #(TIME_STEP_NS) begin
    vid = DC_V;
    if ($realtime >= T_START)
      vid += level * $sin(2.0 * PI * TONE_HZ * ($realtime - T_START) * 1.0e-9);
    inp = 0.4 + vid / 2.0;
    inn = 0.4 - vid / 2.0;
  end

  initial #(T_EN) en = 1'b1;

  // rises at 100 ns + k 500 ns
  initial begin
    #100.0;
    forever begin
      clk = 1'b1;
      #250.0 clk = 1'b0;
      #250.0;
    end
  end

  // ---- the model, restoring a code that centres it at zero input ------------------------------
  logic       dout, done, cmp;
  logic [6:0] code;
  real        op, on, op1, on1, vcm, rssi;

  siatrim #(
      .STAGE_GAIN(STAGE_GAIN), .STAGE_POLE_HZ(STAGE_POLE_HZ), .STAGE_SWING(STAGE_SWING),
      .STAGE_STARVE_V(STAGE_STARVE_V), .STAGE1_SWING(STAGE1_SWING),
      .STAGE1_STARVE_V(STAGE1_STARVE_V),
      .INPUT_OFFSET(INPUT_OFFSET), .TRIM_STEP(TRIM_STEP), .DET_CURRENT(DET_CURRENT),
      .DET_RATIO(DET_RATIO), .DET_VT(DET_VT), .ATT_CURRENT(ATT_CURRENT), .ATT_RATIO(ATT_RATIO),
      .ATT_VT(ATT_VT), .LOAD_OHM(LOAD_OHM),
      .LOAD_COMPRESSION_OHM(LOAD_COMPRESSION_OHM), .LOAD_TAU1_NS(LOAD_TAU1_NS),
      .LOAD_TAU2_NS(LOAD_TAU2_NS), .TIME_STEP_NS(TIME_STEP_NS))
  dut (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .iref(iref), .en(en), .rst_n(rst_n),
      .clk(clk), .load(load), .code_in(7'(FOUND_CODE)), .dout(dout), .done(done), .code(code),
      .cmp(cmp), .op(op), .on(on), .op1(op1), .on1(on1), .vcm(vcm), .rssi(rssi));

  // ---- each level: settle, then the mean over whole tone periods ------------------------------
  // Sampled half a step after each update, so that every sample holds settled values. A level
  // changes at a zero crossing of the tone.
  real sum;

  initial begin
    #(T_START - TIME_STEP_NS / 2.0);
    $display("code_restored = %0d", code);
    $display("done_restored = %0d", done);
    $display("levels = %0d", levels.size());

    foreach (levels[k]) begin
      level = levels[k];
      repeat (SETTLE_PERIODS * STEPS) #(TIME_STEP_NS);
      sum = 0.0;
      repeat (AVERAGE_PERIODS * STEPS) begin
        sum += rssi;
        #(TIME_STEP_NS);
      end
      $display("rssi %0d level %.9e = %.9e", k, levels[k], sum / (AVERAGE_PERIODS * STEPS));
    end
    $finish;
  end

endmodule
