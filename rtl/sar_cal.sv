// sar_cal: power-up offset search of the Siatrim limiting amplifier.
//
// Off (en = 0 or rst_n = 0): every flop is cleared at once, without a clock:
//   code = 0, done = 0, cal = 0, calb = 1, cmp_clk = 0, pd = 1.
// en rises: a two-flop synchroniser; on the rising clk edge at which it reports en
// high (edge E2), pd falls and load is sampled.
//   Restore (load = 1): code = code_in at E2, cal stays 0, done at E3. No comparator clock.
//   Calibrate (load = 0): cal = 1 from E2; E3 and E4 let bias and chain settle; the trial
//   code 1000000 is set at E4. Each decision cycle: the code is set on a rising edge,
//   cmp_clk rises at the following falling edge and falls at the next rising edge, where
//   cmp (held by the comparator's latch) is read. cmp = 1: op above on, the trial bit is
//   too large and is cleared; cmp = 0: it is kept. Bits 6..0 are read at E5..E11; the
//   trial code of bit 0 is compared four more times (E12..E15) and bit 0 is decided by
//   the majority of those five comparisons at E15, where done rises, cal falls and the
//   comparator clock stops. From en rising to done: 15 clk cycles at most (7.5 us).
// If clk stops, everything holds. A new rising en after off starts over.
//
// cmp_clk = p ^ n with p on rising and n on falling edges: only one of them changes at
// any clock edge, so the XOR cannot glitch, and it is high only in the low (second) half
// of a decision cycle.

`timescale 1ns/1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       load,
    input  logic [6:0] code_in,
    output logic [6:0] code,
    output logic       cal,
    output logic       calb,
    output logic       cmp_clk,
    output logic       done,
    output logic       pd
);

  // Off condition, used as the asynchronous clear of every flop.
  logic on_n;
  assign on_n = en & rst_n;

  // en synchroniser.
  logic en_s1, en_s2;
  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end
  end

  logic start;                 // true before the edge at which en_s2 rises (E2)
  assign start = en_s1 & ~en_s2;

  // Search state.
  //   step 0: E3 edge next (settle 1; restore: done)
  //   step 1: E4 edge next (settle 2, set trial 1000000)
  //   step 2..8: read bit 8-step
  //   step 9..11: repeats of bit 0
  //   step 12: last repeat, majority, done
  logic [3:0] step;
  logic [2:0] ones;            // comparisons of bit 0 that said cmp = 1
  logic       restore;         // load sampled at E2
  logic       run;             // comparator clock enabled (posedge flop)
  logic       p, n;            // the two halves of cmp_clk

  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) begin
      code    <= 7'd0;
      cal     <= 1'b0;
      done    <= 1'b0;
      step    <= 4'd0;
      ones    <= 3'd0;
      restore <= 1'b0;
      run     <= 1'b0;
    end else if (start) begin
      restore <= load;
      cal     <= ~load;
      if (load) code <= code_in;
    end else if (en_s2 && !done) begin
      if (restore) begin
        done <= 1'b1;
      end else begin
        step <= step + 4'd1;
        case (step)
          4'd0: ;                                   // settle
          4'd1: begin                               // settle, first trial
            code <= 7'b1000000;
            run  <= 1'b1;
          end
          4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7: begin // bits 6..1
            // bit under test is 8 - step; next trial bit is 7 - step
            code[3'd6 - 3'(step - 4'd2)] <= ~cmp;
            code[3'd5 - 3'(step - 4'd2)] <= 1'b1;
          end
          4'd8: ones <= {2'b00, cmp};               // bit 0, first of five
          4'd9, 4'd10, 4'd11: ones <= ones + {2'b00, cmp};
          4'd12: begin                              // bit 0, fifth: majority
            code[0] <= ((ones + {2'b00, cmp}) < 3'd3);
            done    <= 1'b1;
            cal     <= 1'b0;
            run     <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // Comparator clock: high from the falling edge after a code is set to the next rising edge.
  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) p <= 1'b0;
    else       p <= n;
  end

  always_ff @(negedge clk or negedge on_n) begin
    if (!on_n) n <= 1'b0;
    else       n <= run ? ~p : p;
  end

  assign cmp_clk = p ^ n;
  assign calb    = ~cal;
  assign pd      = ~en_s2;

endmodule
