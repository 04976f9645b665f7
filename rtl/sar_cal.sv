// =============================================================================================
// sar_cal.sv  power-up offset search of the limiting amplifier
// =============================================================================================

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

  // en = 0 or rst_n = 0 clears every flop at once, without a clock, and raises pd.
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

  logic start;                 // true before the edge E2 at which en_s2 rises
  assign start = en_s1 & ~en_s2;

  // Search state. The MSB's trial code is set two edges after the synchronised enable, so that
  // bias, chain and the DAC settle; bits 6..0 follow, a code set on a rising edge and compared
  // on the next falling edge. The bit-0 trial is compared five times and decided by majority.
  //   step 0: edge E2 + 1 next (settle 1; restore: done)
  //   step 1: edge E2 + 2 next (settle 2, set trial 1000000)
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
            // cmp = 1 reads op above on: the trial bit is too large and is cleared.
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
  // p changes only on rising and n only on falling edges, so their XOR cannot glitch.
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
