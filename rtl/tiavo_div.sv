`timescale 1ns/1ps
// ============================================================================
// tiavo_div.sv : sequential unsigned divider, one bit a cycle
// ============================================================================
module tiavo_div #(
  parameter int WN = 21,
  parameter int WD = 16
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [WN-1:0] num,
  input  logic [WD-1:0] den,
  output logic          busy,
  output logic          done,
  output logic [WN-1:0] quo
);
  localparam int WC = $clog2(WN + 1);

  logic [WD-1:0] rem;
  logic [WD-1:0] rem_diff;
  logic [WD:0]   rem_sh;
  logic [WD-1:0] den_q;
  logic [WC-1:0] left;

  assign rem_sh   = {rem, quo[WN-1]};
  assign rem_diff = rem_sh[WD-1:0] - den_q;

  // restoring division; a zero divisor gives all ones
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rem <= '0; quo <= '0; den_q <= '0; left <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem   <= '0;
        quo   <= num;
        den_q <= den;
        left  <= WC'(WN);
        busy  <= 1'b1;
      end else if (busy) begin
        if (rem_sh >= {1'b0, den_q}) begin
          rem <= rem_diff;
          quo <= {quo[WN-2:0], 1'b1};
        end else begin
          rem <= rem_sh[WD-1:0];
          quo <= {quo[WN-2:0], 1'b0};
        end
        left <= left - 1'b1;
        if (left == WC'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end
endmodule
