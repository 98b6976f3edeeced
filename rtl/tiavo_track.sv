`timescale 1ns/1ps
// ============================================================================
// tiavo_track.sv : drift tracking and profile feed-forward
// ============================================================================
// bb_early, sampled on the rising edge, is the detector's decision about the previous
// pulse (pointer pulse_p). It counts only on P_det (as is) or P_det + 4 (inverted).
// With boost set, each run of four threshold crossings of one sign doubles the step, up to
// 8 LSB, and a crossing of the other sign sets it back to 1 LSB.
module tiavo_track (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               track,
  input  logic               ff,
  input  logic               boost,
  input  logic               bb_early,
  input  logic [2:0]         pulse_p,
  input  logic               pulse_on,
  input  logic [2:0]         p_det,
  input  logic [3:0]         thr,
  input  logic               load,
  input  logic [9:0]         load_code,
  input  logic signed [16:0] m16,        // mean step in use, 2^-16 edge
  input  logic [15:0]        kff,        // codes per edge, 4 fraction bits
  output logic [9:0]         track_code,
  output logic [9:0]         dac,
  output logic               step_up,
  output logic               step_down
);
  logic              on_det, on_inv, valid, early;
  logic signed [4:0] cnt, cnt_next;
  logic              up, down;
  logic [1:0]        shift, run_len;
  logic              last_up;
  logic [10:0]       step, code_up, code_down;
  logic signed [33:0] prod;
  logic signed [16:0] ffc;
  logic signed [17:0] sum;

  // decision on the detector's pair
  assign on_det   = (pulse_p == p_det);
  assign on_inv   = (pulse_p == p_det + 3'd4);
  assign valid    = track & pulse_on & (on_det | on_inv);
  assign early    = bb_early ^ on_inv;
  assign cnt_next = early ? cnt - 5'sd1 : cnt + 5'sd1;
  assign up       = valid && (cnt_next >= $signed({1'b0, thr}));
  assign down     = valid && (cnt_next <= -$signed({1'b0, thr}));

  assign step      = 11'd1 << shift;
  assign code_up   = {1'b0, track_code} + step;
  assign code_down = {1'b0, track_code} - step;

  // up/down counter, threshold T
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= '0; track_code <= 10'h200;
    end else if (load) begin
      cnt <= '0; track_code <= load_code;
    end else if (valid) begin
      if (up) begin
        cnt <= '0;
        track_code <= code_up[10] ? 10'd1023 : code_up[9:0];
      end else if (down) begin
        cnt <= '0;
        track_code <= code_down[10] ? 10'd0 : code_down[9:0];
      end else begin
        cnt <= cnt_next;
      end
    end
  end

  // step size
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0; run_len <= '0; last_up <= 1'b0;
    end else if (!boost || load) begin
      shift <= '0; run_len <= '0; last_up <= 1'b0;
    end else if (up || down) begin
      last_up <= up;
      if (up != last_up) begin
        shift <= '0; run_len <= 2'd1;
      end else if (run_len == 2'd3) begin
        run_len <= '0;
        if (shift != 2'd3) shift <= shift + 2'd1;
      end else begin
        run_len <= run_len + 2'd1;
      end
    end
  end

  assign step_up   = up;
  assign step_down = down;

  // feed-forward: round(m * K_ff), 2^-20 code before rounding
  assign prod = $signed(m16) * $signed({1'b0, kff});
  assign ffc  = 17'((prod + 34'sd524288) >>> 20);
  assign sum  = $signed({8'd0, track_code}) + $signed({ffc[16], ffc});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                dac <= 10'h200;
    else if (!ff)              dac <= track_code;
    else if (sum < 18'sd0)     dac <= 10'd0;
    else if (sum > 18'sd1023)  dac <= 10'd1023;
    else                       dac <= sum[9:0];
  end
endmodule
