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
    output logic [6:0] therm,
    output logic       cal,
    output logic       calb,
    output logic       cmp_clk,
    output logic       kick,
    output logic       done,
    output logic       pd
);

  // en = 0 or rst_n = 0 clears every flop at once, without a clock, and raises pd.
  logic on_n;
  assign on_n = en & rst_n;

  // ---- enable synchroniser ------------------------------------------------------------------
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

  logic start;                 // true before the edge at which en_s2 rises
  assign start = en_s1 & ~en_s2;

  // ---- start-up kick ------------------------------------------------------------------------
  // pd falls and the kick runs from the first synchroniser flop, a cycle ahead of the search, so
  // that the DAC's gate node has three more cycles to settle on its reference diode. Both drive
  // only the bias and the DAC's kick; every decision still waits behind the second flop.
  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) kick <= 1'b0;
    else       kick <= ~en_s1;
  end

  // ---- search ---------------------------------------------------------------------------
  // A code is set on a rising edge and compared on the next falling edge.
  logic [4:0] step;
  logic [2:0] ones;            // bit-0 comparisons that said cmp = 1
  logic       restore;
  logic       run;             // comparator clock enabled
  logic       p, n;            // the two halves of cmp_clk

  always_ff @(posedge clk or negedge on_n) begin
    if (!on_n) begin
      code    <= 7'd0;
      cal     <= 1'b0;
      done    <= 1'b0;
      step    <= 5'd0;
      ones    <= 3'd0;
      restore <= 1'b0;
      run     <= 1'b0;
    end else if (start) begin
      restore <= load;
      cal     <= ~load;
      if (load) code <= code_in;
    end else if (en_s2 && !done) begin
      step <= step + 5'd1;
      if (restore) begin
        // two cycles after the kick's release for vg to settle on the reference diode
        if (step == 5'd1) done <= 1'b1;
      end else begin
        case (step)
          // settle: the kick ends a cycle before the first of these steps, so the full scale
          // settles for five cycles before the MSB's trial code
          5'd0, 5'd1, 5'd2, 5'd3: ;

          // MSB's trial code; its first decision is a comparator cycle that is not read,
          // so the first decision that counts follows a full reset of the latch
          5'd4: begin
            code <= 7'b1000000;
            run  <= 1'b1;
          end
          5'd5: ;

          // bits 6..1: cmp = 1 reads op above on, so the trial bit is too large and is cleared
          5'd6, 5'd7, 5'd8, 5'd9, 5'd10, 5'd11: begin
            code[3'd6 - 3'(step - 5'd6)] <= ~cmp;
            code[3'd5 - 3'(step - 5'd6)] <= 1'b1;
          end

          // bit 0 compared five times, kept by majority
          5'd12: ones <= {2'b00, cmp};
          5'd13, 5'd14, 5'd15: ones <= ones + {2'b00, cmp};
          5'd16: begin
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

  // ---- comparator clock -----------------------------------------------------------------
  // High from the falling edge after a code is set to the next rising edge. p changes only on
  // rising and n only on falling edges, so their XOR cannot glitch.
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
  assign pd      = ~en_s1;

  // ---- trim DAC lines -------------------------------------------------------------------
  // code[6:4] steers seven equal elements: therm[k] is set when code[6:4] exceeds k.
  logic [2:0] top;
  assign top   = code[6:4];
  assign therm = {top > 3'd6, top > 3'd5, top > 3'd4, top > 3'd3, top > 3'd2, top > 3'd1,
                  top > 3'd0};

endmodule
