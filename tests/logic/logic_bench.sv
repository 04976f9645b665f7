// =============================================================================================
// logic_bench.sv  the search logic checked around the real-number model
// =============================================================================================

`timescale 1ns/1ps

module logic_bench;

  localparam int  CASES      = 28;
  localparam real STEP       = 0.19e-3;      // typical trim step (V)
  localparam real NOISE      = 0.2 * STEP;   // decision noise of the majority cases
  localparam int  WATCH_US   = 200;          // every case ends well before this

  int   failures  [CASES];
  int   votes_one [CASES];
  logic finished  [CASES];

  // ---- rounding to the nearest code -----------------------------------------------------------
  // Offsets 0.4 and 0.6 step past a code, on both sides of the trim's zero and at its ends.
  search_case #(.NAME("round 40.4"),  .OFFSET_CODE(40.4))
    c00 (failures[0],  votes_one[0],  finished[0]);
  search_case #(.NAME("round 40.6"),  .OFFSET_CODE(40.6))
    c01 (failures[1],  votes_one[1],  finished[1]);
  search_case #(.NAME("round 63.4"),  .OFFSET_CODE(63.4))
    c02 (failures[2],  votes_one[2],  finished[2]);
  search_case #(.NAME("round 63.6"),  .OFFSET_CODE(63.6))
    c03 (failures[3],  votes_one[3],  finished[3]);
  search_case #(.NAME("round 86.4"),  .OFFSET_CODE(86.4))
    c04 (failures[4],  votes_one[4],  finished[4]);
  search_case #(.NAME("round 86.6"),  .OFFSET_CODE(86.6))
    c05 (failures[5],  votes_one[5],  finished[5]);
  search_case #(.NAME("round 0.4"),   .OFFSET_CODE(0.4))
    c06 (failures[6],  votes_one[6],  finished[6]);
  search_case #(.NAME("round 126.6"), .OFFSET_CODE(126.6))
    c07 (failures[7],  votes_one[7],  finished[7]);
  search_case #(.NAME("round 5.6, least step"),    .OFFSET_CODE(5.6),   .TRIM_STEP(0.159e-3))
    c08 (failures[8],  votes_one[8],  finished[8]);
  search_case #(.NAME("round 121.4, largest step"), .OFFSET_CODE(121.4), .TRIM_STEP(0.25e-3))
    c09 (failures[9],  votes_one[9],  finished[9]);

  // ---- repeated decisions ---------------------------------------------------------------------
  // Bit 0's trial code right at the threshold, so that the noise alone decides each vote.
  search_case #(.NAME("majority seed 1"), .OFFSET_CODE(20.5), .CMP_NOISE(NOISE), .NOISE_SEED(1))
    c10 (failures[10], votes_one[10], finished[10]);
  search_case #(.NAME("majority seed 2"), .OFFSET_CODE(20.5), .CMP_NOISE(NOISE), .NOISE_SEED(2))
    c11 (failures[11], votes_one[11], finished[11]);
  search_case #(.NAME("majority seed 3"), .OFFSET_CODE(20.5), .CMP_NOISE(NOISE), .NOISE_SEED(3))
    c12 (failures[12], votes_one[12], finished[12]);
  search_case #(.NAME("majority seed 4"), .OFFSET_CODE(20.5), .CMP_NOISE(NOISE), .NOISE_SEED(4))
    c13 (failures[13], votes_one[13], finished[13]);
  search_case #(.NAME("majority seed 5"), .OFFSET_CODE(50.5), .CMP_NOISE(NOISE), .NOISE_SEED(5))
    c14 (failures[14], votes_one[14], finished[14]);
  search_case #(.NAME("majority seed 6"), .OFFSET_CODE(50.5), .CMP_NOISE(NOISE), .NOISE_SEED(6))
    c15 (failures[15], votes_one[15], finished[15]);
  search_case #(.NAME("majority seed 7"), .OFFSET_CODE(96.5), .CMP_NOISE(NOISE), .NOISE_SEED(7))
    c16 (failures[16], votes_one[16], finished[16]);
  search_case #(.NAME("majority seed 8"), .OFFSET_CODE(96.5), .CMP_NOISE(NOISE), .NOISE_SEED(8))
    c17 (failures[17], votes_one[17], finished[17]);

  // ---- enable, reset and clock ----------------------------------------------------------------
  // en just after a rising edge waits longest for the synchroniser.
  search_case #(.NAME("en pulse mid-search"),   .SCENARIO(2), .OFFSET_CODE(70.6))
    c18 (failures[18], votes_one[18], finished[18]);
  search_case #(.NAME("rst_n pulse mid-search"), .SCENARIO(3), .OFFSET_CODE(30.4))
    c19 (failures[19], votes_one[19], finished[19]);
  search_case #(.NAME("clock stopped mid-search"), .SCENARIO(4), .OFFSET_CODE(55.6))
    c20 (failures[20], votes_one[20], finished[20]);
  search_case #(.NAME("en just after an edge"), .OFFSET_CODE(12.4), .EN_AT_NS(1250.1))
    c21 (failures[21], votes_one[21], finished[21]);
  search_case #(.NAME("en just before an edge"), .OFFSET_CODE(99.6), .EN_AT_NS(1249.9))
    c22 (failures[22], votes_one[22], finished[22]);

  // ---- restore --------------------------------------------------------------------------------
  search_case #(.NAME("restore 45"),  .SCENARIO(5), .OFFSET_CODE(45.0), .STORED_CODE(45))
    c23 (failures[23], votes_one[23], finished[23]);
  search_case #(.NAME("restore 127"), .SCENARIO(5), .OFFSET_CODE(90.0), .STORED_CODE(127))
    c24 (failures[24], votes_one[24], finished[24]);
  search_case #(.NAME("restore, en just after an edge"), .SCENARIO(5), .OFFSET_CODE(60.0),
                .STORED_CODE(83), .EN_AT_NS(1250.1))
    c27 (failures[27], votes_one[27], finished[27]);

  // ---- a signal during calibration ------------------------------------------------------------
  search_case #(.NAME("tone during calibration 40.4"), .SCENARIO(1), .OFFSET_CODE(40.4))
    c25 (failures[25], votes_one[25], finished[25]);
  search_case #(.NAME("tone during calibration 86.6"), .SCENARIO(1), .OFFSET_CODE(86.6))
    c26 (failures[26], votes_one[26], finished[26]);

  // ---- totals ---------------------------------------------------------------------------------
  initial begin
    int total, ended, split_two, split_three;

    for (int us = 0; us < WATCH_US; us++) begin
      #1000;
      ended = 0;
      foreach (finished[i]) ended += (finished[i] === 1'b1);
      if (ended == CASES) break;
    end

    total = 0;
    foreach (failures[i]) begin
      if (finished[i] !== 1'b1) begin
        total++;
        $display("FAIL case %0d: not finished after %0d us", i, WATCH_US);
      end
      total += failures[i];
    end

    // The majority cases must have met both votes next to the threshold, 2 and 3 of 5.
    split_two   = 0;
    split_three = 0;
    for (int i = 10; i <= 17; i++) begin
      $display("majority case %0d: %0d of 5 votes for cmp high", i, votes_one[i]);
      split_two   += (votes_one[i] == 2);
      split_three += (votes_one[i] == 3);
    end
    if (split_two == 0 || split_three == 0) begin
      total++;
      $display("FAIL majority: the cases met %0d splits of 2 and %0d of 3 votes", split_two,
               split_three);
    end

    $display("bench_failures = %0d", total);
    $finish;
  end

endmodule
