`timescale 1ns/1ps
// MASH 1-1 modulator of the pointer step, REF domain (rising edge).
// Mean step m in units of 2^-12 edge, -4095..0. The modulator works on x = m + 1 with
// integer part -1 (m < 0); for m = 0, x = 0 and integer part 0. x is carried with 16
// fraction bits: x16 = (4096 + m) * 16. Optional dither adds one pseudo-random LSB
// (2^-16 edge, mean bias 2^-17 edge) from a 16-bit LFSR with a fixed seed.
//   stage 1: e1[n] = frac(e1[n-1] + x16 + d[n]), carry c1[n]
//   stage 2: e2[n] = frac(e2[n-1] + e1[n]),      carry c2[n]
//   y[n] = c1[n] + c2[n] - c2[n-1]  in {-1, 0, 1, 2}
//   i[n] = y[n] + integer part       in {-2 .. +1}
// With en = 0 (no spread) both accumulators, the carry memory and the LFSR are held clear
// (LFSR at its seed) and i = 0. i is a register: it changes just after the rising edge of
// REF and is stable when the pointer takes it on the falling edge.
module tiavo_mash (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               en,       // spread
  input  logic               dither,
  input  logic signed [12:0] m,        // -4095..0 (range enforced by the register block)
  output logic signed [2:0]  i
);
  localparam logic [15:0] SEED = 16'hace1;

  logic [15:0] e1, e2, lfsr;
  logic        c2_d;
  logic        frac_on;                 // m < 0
  logic [15:0] x16;
  logic [16:0] s1, s2;
  logic        d;
  logic signed [2:0] y;

  assign frac_on = m[12];               // m < 0 (m > 0 is refused at the register)
  // 4096 + m for m in -4095..-1 is 1..4095; four more fraction bits
  assign x16 = frac_on ? {m[11:0] , 4'b0000} : 16'd0;  // m[11:0] = 4096 + m for -4096 < m < 0
  assign d   = dither & lfsr[0];
  assign s1  = {1'b0, e1} + {1'b0, x16} + {16'd0, d};
  assign s2  = {1'b0, e2} + {1'b0, s1[15:0]};
  assign y   = $signed({2'b00, s1[16]}) + $signed({2'b00, s2[16]}) - $signed({2'b00, c2_d});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e1 <= '0; e2 <= '0; c2_d <= 1'b0; lfsr <= SEED; i <= '0;
    end else if (!en) begin
      e1 <= '0; e2 <= '0; c2_d <= 1'b0; lfsr <= SEED; i <= '0;
    end else begin
      e1   <= s1[15:0];
      e2   <= s2[15:0];
      c2_d <= s2[16];
      if (dither) lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};  // x^16+x^14+x^13+x^11+1
      i    <= frac_on ? y - 3'sd1 : y;
    end
  end
endmodule
