`timescale 1ns/1ps
// ============================================================================
// tiavo_lock.sv : lock and loss-of-lock detection
// ============================================================================
// Each 256-cycle window's DIV8 count is compared with 384 * N / 12 + sum(i) / 64, in
// 1/64 count. Lock needs four windows: in integer mode their total within one count, in
// spread each window within one count, and no PPI misses beyond the loss rule. A loss is
// two windows in a row outside one count, or four PPI misses (decoded edge more than two
// edges from the pointer's) in a row or within one window.
// Misses are counted over the window as well as in a row because the decoded edge wraps
// mod 8: a ring slipping one to three edges a cycle is back within two edges on five
// cycles of eight, so its misses seldom run four long. A ring in lock shows none.
module tiavo_lock (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  input  logic              n16,
  input  logic [9:0]        count,
  input  logic signed [2:0] i,
  input  logic              spread,
  input  logic              ppi_check,
  input  logic              ppi_hit,
  output logic              lock_ok,
  output logic              win_end,
  output logic              loss
);
  localparam logic [2:0] MISS_LOSS = 3'd4;
  localparam logic [2:0] MISS_WIN  = 3'd4;

  logic signed [2:0]  i_d1, i_d2, i_d3;
  logic               started;
  logic [7:0]         wcnt;
  logic [9:0]         c_start, wc;
  logic signed [10:0] isum, isum_all;
  logic signed [17:0] target, diff;
  logic signed [17:0] d0, d1, d2, d3;
  logic signed [19:0] sum4;
  logic [2:0]         nwin;
  logic [3:0]         spr_win;
  logic               spr_now;
  logic [1:0]         out_run;
  logic [2:0]         miss_run, miss_win;
  logic               miss_now;
  logic               ppi_bad_now, ppi_bad_last;
  logic               in_win, end_now, miss_loss;

  function automatic logic within1(input logic signed [17:0] v);
    return (v >= -18'sd64) && (v <= 18'sd64);
  endfunction

  // window arithmetic; i is delayed to line up with the synchronised count
  assign target   = n16 ? 18'sd32768 : 18'sd24576;
  assign end_now  = started && (wcnt == 8'd255);
  assign isum_all = isum + {{8{i_d3[2]}}, i_d3};
  assign wc       = count - c_start;
  assign diff     = $signed({2'b00, wc, 6'd0}) - target - {{7{isum_all[10]}}, isum_all};
  assign in_win   = within1(diff);
  assign sum4     = {{2{d0[17]}}, d0} + {{2{d1[17]}}, d1} + {{2{d2[17]}}, d2} + {{2{d3[17]}}, d3};
  assign miss_now  = ppi_check && !ppi_hit;
  assign miss_loss = miss_now && ((miss_run == MISS_LOSS - 3'd1) ||
                                  (!end_now && miss_win == MISS_WIN - 3'd1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i_d1 <= '0; i_d2 <= '0; i_d3 <= '0;
    end else begin
      i_d1 <= i; i_d2 <= i_d1; i_d3 <= i_d2;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0; wcnt <= '0; c_start <= '0; isum <= '0; spr_now <= 1'b0;
      d0 <= '0; d1 <= '0; d2 <= '0; d3 <= '0; nwin <= '0; spr_win <= '0; out_run <= '0;
      miss_run <= '0; miss_win <= '0; ppi_bad_now <= 1'b0; ppi_bad_last <= 1'b0;
    end else if (!en) begin
      started <= 1'b0; wcnt <= '0; c_start <= '0; isum <= '0; spr_now <= 1'b0;
      d0 <= '0; d1 <= '0; d2 <= '0; d3 <= '0; nwin <= '0; spr_win <= '0; out_run <= '0;
      miss_run <= '0; miss_win <= '0; ppi_bad_now <= 1'b0; ppi_bad_last <= 1'b0;
    end else begin
      // windows
      if (!started) begin
        started <= 1'b1; wcnt <= '0; c_start <= count; isum <= '0; spr_now <= spread;
      end else if (end_now) begin
        wcnt    <= '0;
        c_start <= count;
        isum    <= '0;
        spr_now <= spread;
        d0 <= diff; d1 <= d0; d2 <= d1; d3 <= d2;
        spr_win <= {spr_win[2:0], spr_now | spread};
        if (nwin != 3'd4) nwin <= nwin + 3'd1;
        out_run <= in_win ? 2'd0 : (out_run == 2'd2 ? 2'd2 : out_run + 2'd1);
      end else begin
        wcnt    <= wcnt + 8'd1;
        isum    <= isum_all;
        spr_now <= spr_now | spread;
      end

      // PPI misses
      if (ppi_check) begin
        if (ppi_hit)                    miss_run <= '0;
        else if (miss_run != MISS_LOSS) miss_run <= miss_run + 3'd1;
      end
      if (end_now)                                miss_win <= {2'b00, miss_now};
      else if (miss_now && miss_win != MISS_WIN)  miss_win <= miss_win + 3'd1;
      if (end_now) begin
        ppi_bad_last <= ppi_bad_now | miss_loss;
        ppi_bad_now  <= 1'b0;
      end else if (miss_loss) begin
        ppi_bad_now  <= 1'b1;
      end
    end
  end

  assign win_end = end_now;
  assign loss    = (end_now && !in_win && out_run != 2'd0) || miss_loss;

  always_comb begin
    lock_ok = (nwin == 3'd4) && !ppi_bad_last && !ppi_bad_now &&
              (miss_run < MISS_LOSS) && (miss_win < MISS_WIN);
    if (spr_win != 4'd0)
      lock_ok = lock_ok && within1(d0) && within1(d1) && within1(d2) && within1(d3);
    else
      lock_ok = lock_ok && (sum4 >= -20'sd64) && (sum4 <= 20'sd64);
  end
endmodule
