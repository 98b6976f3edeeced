`timescale 1ns/1ps
// Drift tracking and profile feed-forward, REF domain (rising edge).
// bb_early, sampled on the rising edge, is the detector's decision about the previous pulse,
// whose pointer is pulse_p. It counts only when tracking is on, that pulse fired, and
// pulse_p is P_det (early as is) or P_det + 4 (early inverted). Early counts down, late up;
// at +T the tracking code goes up one LSB, at -T down one, and the counter clears.
// PRESET writes load track_code with the preset code and clear the counter (track_code on
// the rising edge after the write edge, dac on the one after that).
//   dac = clamp(track_code + round(m * K_ff), 0, 1023) with ff on, else track_code,
// m in 2^-12 edge, K_ff in 1/16 code per edge: the product is in 2^-16 code, rounded half
// up. dac and band are registers: they change just after the rising edge of REF, one cycle
// after the track_code they follow.
module tiavo_track (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               track,
  input  logic               ff,
  input  logic               bb_early,
  input  logic [2:0]         pulse_p,
  input  logic               pulse_on,
  input  logic [2:0]         p_det,
  input  logic [3:0]         thr,
  input  logic               preset_wr,
  input  logic [11:0]        preset,
  input  logic signed [15:0] m,          // mean step in use (0 outside spread)
  input  logic [15:0]        kff,
  output logic [9:0]         track_code,
  output logic [9:0]         dac,
  output logic [1:0]         band
);
  logic              on_det, on_inv, valid, early;
  logic signed [4:0] cnt;                // -15..+15
  logic signed [4:0] cnt_next;
  logic signed [32:0] prod;              // m * K_ff, 2^-16 code
  logic signed [16:0] ffc;               // round(m * K_ff), codes
  logic signed [17:0] sum;

  assign on_det = (pulse_p == p_det);
  assign on_inv = (pulse_p == p_det + 3'd4);
  assign valid  = track & pulse_on & (on_det | on_inv);
  assign early  = bb_early ^ on_inv;
  assign cnt_next = early ? cnt - 5'sd1 : cnt + 5'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= '0; track_code <= 10'h200;
    end else if (preset_wr) begin
      cnt <= '0; track_code <= preset[9:0];
    end else if (valid) begin
      if (cnt_next >= $signed({1'b0, thr})) begin
        cnt <= '0;
        if (track_code != 10'd1023) track_code <= track_code + 10'd1;
      end else if (cnt_next <= -$signed({1'b0, thr})) begin
        cnt <= '0;
        if (track_code != 10'd0) track_code <= track_code - 10'd1;
      end else begin
        cnt <= cnt_next;
      end
    end
  end

  assign prod = $signed(m) * $signed({1'b0, kff});
  assign ffc  = 17'((prod + 33'sd32768) >>> 16);
  assign sum  = $signed({8'd0, track_code}) + $signed({ffc[16], ffc});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= 10'h200; band <= 2'b01;
    end else begin
      band <= preset[11:10];
      if (!ff)               dac <= track_code;
      else if (sum < 18'sd0) dac <= 10'd0;
      else if (sum > 18'sd1023) dac <= 10'd1023;
      else                   dac <= sum[9:0];
    end
  end
endmodule
