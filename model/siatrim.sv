// =============================================================================================
// siatrim.sv  real-number model of the limiting amplifier
// =============================================================================================

`timescale 1ns/1ps

module siatrim #(
    // ---- chain ------------------------------------------------------------------------------
    parameter real STAGE_GAIN    = 2.37,      // small-signal gain of one stage (V/V)
    parameter real STAGE_POLE_HZ = 100.0e6,   // single pole of one stage
    parameter real STAGE_SWING   = 0.38,      // differential output at which a stage saturates (V)
    parameter real STAGE_STARVE_V
                                 = 1.0e3,     // input at which a load's current runs out (V)
    parameter real STAGE1_SWING  = STAGE_SWING,    // the same two for stage 1, whose loads
    parameter real STAGE1_STARVE_V                 // also carry the trim DAC's current
                                 = STAGE_STARVE_V,
    parameter real INPUT_OFFSET  = 0.0,       // untrimmed offset of the chain, input-referred (V)
    parameter real OUTPUT_CM     = 0.40,      // common mode of every stage's outputs (V)
    parameter real VCM_LEVEL     = 0.40,      // the bias block's common-mode replica (V)

    // ---- trim DAC, input-referred -----------------------------------------------------------
    parameter real TRIM_STEP     = 0.19e-3,   // trim per code (V)
    parameter real TRIM_OFFSET   = 0.0,       // the DAC's own offset (V)

    // ---- comparator and its calibration filter ----------------------------------------------
    parameter real FILTER_TAU_NS = 200.0,     // the filter's time constant
    parameter real CMP_OFFSET    = 0.0,       // at the comparator's inputs (V)
    parameter real CMP_NOISE     = 0.0,       // decision noise, input-referred rms (V)
    parameter int  NOISE_SEED    = 1,

    // ---- slicer -----------------------------------------------------------------------------
    parameter real SLICER_OFFSET = 0.0,       // at the slicer's inputs (V)

    // ---- received-signal strength -----------------------------------------------------------
    parameter real DET_CURRENT   = 1.25e-6,   // tail current of one of a detector's two pairs (A)
    parameter real DET_RATIO     = 9.0,       // area ratio K of each unbalanced pair
    parameter real DET_VT        = 35.0e-3,   // slope voltage of the pairs' exponential law (V)
    parameter real ATT_CURRENT   = 1.25e-6,   // the same three for the attenuated input detector
    parameter real ATT_RATIO     = 9.0,
    parameter real ATT_VT        = 88.0e-3,   // 8 dB above DET_VT
    parameter real LOAD_OHM      = 80.0e3,    // summing load's transresistance at 1 uA, ADC included
    parameter real LOAD_COMPRESSION_OHM
                                 = 0.0,       // its fall for each neper of summed current (mirror)
    parameter real LOAD_TAU1_NS  = 300.0,     // the load's two real poles
    parameter real LOAD_TAU2_NS  = 300.0,

    // ---- supply and update ------------------------------------------------------------------
    parameter real VDD_MIN       = 1.0,       // below it the analog part is off (V)
    parameter real IREF_MIN      = 5.0e-6,    // below it the bias is off (A)
    parameter real TIME_STEP_NS  = 1.0        // analog update interval
) (
    input  real        vdd, vss, inp, inn, iref,
    input  logic       en, rst_n, clk, load,
    input  logic [6:0] code_in,
    output logic       dout, done,
    output logic [6:0] code,
    output logic       cmp,
    output real        op, on, op1, on1, vcm, rssi
);

  localparam int  STAGES = 6;
  localparam real MID    = 63.5;             // code at which the trim is zero
  localparam real PI     = 3.14159265358979;

  // ---- search logic -------------------------------------------------------------------------
  logic [6:0] therm;
  logic       cal, calb, cmp_clk, kick, pd;

  sar_cal logic_core (
      .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .load(load), .code_in(code_in),
      .code(code), .therm(therm), .cal(cal), .calb(calb), .cmp_clk(cmp_clk), .kick(kick),
      .done(done), .pd(pd));

  // ---- bias ---------------------------------------------------------------------------------
  logic powered;
  assign powered = !pd && (vdd - vss > VDD_MIN) && (iref > IREF_MIN);

  // ---- one stage: gain, saturation ----------------------------------------------------------
  // Each load carries its side of the pair's current less a fixed bleed, so the stage gains more
  // as one load's current runs out (x near the starving input X) before it saturates at S. The
  // default X, far above any input, leaves S tanh(G x / S).
  function automatic real limit(input real x, input real swing, input real starve);
    if (x >= starve)  return swing;
    if (x <= -starve) return -swing;
    return swing * $tanh(STAGE_GAIN * starve * $atanh(x / starve) / swing);
  endfunction

  // ---- one detector: two unbalanced pairs of ratio K:1 --------------------------------------
  function automatic real detector(input real v, input real current, input real ratio,
                                   input real vt);
    return current * (1.0 / (1.0 + ratio * $exp(v / vt)) + 1.0 / (1.0 + ratio * $exp(-v / vt)));
  endfunction

  // ---- state --------------------------------------------------------------------------------
  real stage [STAGES];                       // differential output of each stage
  real filtered;                             // differential output of the calibration filter
  real stage_settle, filter_settle;          // share of the gap closed in one update
  real released_at;                          // when the filter last left its equalised state
  real section1, section2;                   // the summing load's two sections (V)
  real load1_settle, load2_settle;

  initial begin
    stage_settle  = 1.0 - $exp(-2.0 * PI * STAGE_POLE_HZ * TIME_STEP_NS * 1.0e-9);
    filter_settle = 1.0 - $exp(-TIME_STEP_NS / FILTER_TAU_NS);
    load1_settle  = 1.0 - $exp(-TIME_STEP_NS / LOAD_TAU1_NS);
    load2_settle  = 1.0 - $exp(-TIME_STEP_NS / LOAD_TAU2_NS);
    foreach (stage[k]) stage[k] = 0.0;
    filtered    = 0.0;
    released_at = 0.0;
    section1    = 0.0;
    section2    = 0.0;
  end

  always @(negedge cmp_clk) released_at = $realtime;

  // ---- analog update ------------------------------------------------------------------------
  // in_sw ties the chain's input to zero differential while cal is high. The rounding cell sits
  // half a step low through the search and moves up as cal falls, so that the search's floor
  // becomes the nearest code. The filter is equalised from each decision until the next code
  // is set (cmp_clk high), and whenever cal is low.
  real vin, trim, detected;

  always #(TIME_STEP_NS) begin
    vin  = cal ? 0.0 : inp - inn;
    trim = TRIM_STEP * (real'(code) - MID + (cal ? -0.25 : 0.25)) + TRIM_OFFSET;

    if (!powered) begin
      foreach (stage[k]) stage[k] = 0.0;
      filtered = 0.0;
      section1 = 0.0;
      section2 = 0.0;
    end else begin
      for (int k = STAGES - 1; k > 0; k--)
        stage[k] += stage_settle * (limit(stage[k - 1], STAGE_SWING, STAGE_STARVE_V)
                                    - stage[k]);
      stage[0] += stage_settle * (limit(vin + INPUT_OFFSET + trim, STAGE1_SWING, STAGE1_STARVE_V)
                                  - stage[0]);

      if (cmp_clk || !cal) filtered = 0.0;
      else                 filtered += filter_settle * (stage[STAGES - 1] - filtered);

      // detectors into the summing load
      detected = detector(vin, DET_CURRENT, DET_RATIO, DET_VT)
                 + detector(vin, ATT_CURRENT, ATT_RATIO, ATT_VT);
      foreach (stage[k]) detected += detector(stage[k], DET_CURRENT, DET_RATIO, DET_VT);
      section1 += load1_settle * (detected * (LOAD_OHM - LOAD_COMPRESSION_OHM
                                              * $ln(detected / 1.0e-6)) - section1);
      section2 += load2_settle * (section1 - section2);
    end

    op1  = powered ? OUTPUT_CM + stage[0] / 2.0 : vss;
    on1  = powered ? OUTPUT_CM - stage[0] / 2.0 : vss;
    op   = powered ? OUTPUT_CM + stage[STAGES - 1] / 2.0 : vss;
    on   = powered ? OUTPUT_CM - stage[STAGES - 1] / 2.0 : vss;
    vcm  = powered ? VCM_LEVEL : vss;
    rssi = powered ? vss + section2 : vss;
    dout = powered && (op - on > SLICER_OFFSET);
  end

  // ---- comparator ---------------------------------------------------------------------------
  // The decision noise is drawn at the input and reaches the comparator with the chain's small-
  // signal gain and the share of it that the filter has passed since its release.
  int  seed;
  real noise;

  initial begin
    seed = NOISE_SEED;
    cmp  = 1'b0;
  end

  always @(posedge cmp_clk) begin
    noise = CMP_NOISE * real'($dist_normal(seed, 0, 1000000)) / 1.0e6
            * STAGE_GAIN ** STAGES
            * (1.0 - $exp(-($realtime - released_at) / FILTER_TAU_NS));
    cmp = (filtered + noise + CMP_OFFSET > 0.0);
  end

  always @(negedge en or negedge rst_n) cmp = 1'b0;

endmodule
