`timescale 1ns/1ps
// ============================================================================
// tiavo_profile.sv : triangle spread profile, 20 bits
// ============================================================================
// mag is |m| in 2^-20 edge: 0 at the start of each period, DEPTH * 256 at its middle.
// The slope (DEPTH * 512 / PERIOD) is divided out while the profile is idle, and a run
// starts only once it matches the registers. Without run the profile ends at the next
// m = 0; halt ends it at once.
module tiavo_profile (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        halt,
  input  logic [11:0] depth,
  input  logic [15:0] period,
  output logic        active,
  output logic        at_zero,      // m = 0 at a period start
  output logic        descending,   // |m| rising
  output logic [19:0] mag
);
  logic [20:0] quo;
  logic        div_busy, div_done, div_start;
  logic [11:0] depth_q, depth_div;
  logic [15:0] period_q, period_div;
  logic [19:0] slope;
  logic        slope_ok;
  logic [15:0] k, k_next, half;
  logic [19:0] top;
  logic [20:0] mag_up, mag_down;

  // slope while idle
  assign div_start = !active && !div_busy && !div_done &&
                     (!slope_ok || depth_div != depth || period_div != period);

  tiavo_div #(.WN(21), .WD(16)) u_div (
    .clk(clk), .rst_n(rst_n), .start(div_start), .num({depth, 9'd0}), .den(period),
    .busy(div_busy), .done(div_done), .quo(quo));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      depth_div <= '0; period_div <= '0; slope <= '0; slope_ok <= 1'b0;
    end else if (div_start) begin
      depth_div <= depth; period_div <= period; slope_ok <= 1'b0;
    end else if (div_done) begin
      slope    <= quo[20] ? 20'hfffff : quo[19:0];
      slope_ok <= 1'b1;
    end

  // triangle
  assign half     = {1'b0, period_q[15:1]};
  assign top      = {depth_q, 8'd0};
  assign k_next   = (k == period_q - 16'd1) ? 16'd0 : k + 16'd1;
  assign mag_up   = {1'b0, mag} + {1'b0, slope};
  assign mag_down = {1'b0, mag} - {1'b0, slope};
  assign descending = active && (k < half);
  assign at_zero    = active && (k == 16'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0; k <= '0; mag <= '0; depth_q <= '0; period_q <= 16'd64;
    end else if (!active) begin
      k <= '0; mag <= '0;
      if (run && !halt && slope_ok && depth_div == depth && period_div == period) begin
        active   <= 1'b1;
        depth_q  <= depth;
        period_q <= period;
      end
    end else if (halt || (k_next == 16'd0 && !run)) begin
      active <= 1'b0; k <= '0; mag <= '0;
    end else begin
      k <= k_next;
      if (k_next == 16'd0)     mag <= '0;
      else if (k_next == half) mag <= top;
      else if (k_next < half)  mag <= ({1'b0, top} < mag_up) ? top : mag_up[19:0];
      else                     mag <= mag_down[20] ? 20'd0 : mag_down[19:0];
    end
  end
endmodule
