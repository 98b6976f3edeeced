`timescale 1ns/1ps
// ============================================================================
// tiavo_mash.sv : MASH 1-1 pointer-step modulator with LSB dither
// ============================================================================
// The input is x = m + 1 with 16 fraction bits (x16) and integer part -1 (neg) for m < 0;
// m = 0 is x = 0 with integer part 0. The step is i = y - 1 (neg) or y, in -2..+1.
// With en low both accumulators, the carry memory and the LFSR are held clear and i = 0.
module tiavo_mash (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  input  logic              dither,
  input  logic [15:0]       x16,
  input  logic              neg,
  output logic signed [2:0] i
);
  localparam logic [15:0] SEED = 16'hace1;

  logic [15:0] e1, e2, lfsr;
  logic        c2_d;
  logic [16:0] s1, s2;
  logic        d;
  logic signed [2:0] y;

  // two accumulators, output y = c1 + c2 - c2[n-1]
  assign d  = dither & lfsr[0];
  assign s1 = {1'b0, e1} + {1'b0, x16} + {16'd0, d};
  assign s2 = {1'b0, e2} + {1'b0, s1[15:0]};
  assign y  = $signed({2'b00, s1[16]}) + $signed({2'b00, s2[16]}) - $signed({2'b00, c2_d});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e1 <= '0; e2 <= '0; c2_d <= 1'b0; lfsr <= SEED; i <= '0;
    end else if (!en) begin
      e1 <= '0; e2 <= '0; c2_d <= 1'b0; lfsr <= SEED; i <= '0;
    end else begin
      e1   <= s1[15:0];
      e2   <= s2[15:0];
      c2_d <= s2[16];
      // x^16 + x^14 + x^13 + x^11 + 1
      if (dither) lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      i    <= neg ? y - 3'sd1 : y;
    end
  end
endmodule
