`timescale 1ns/1ps
// ============================================================================
// tiavo_count.sv : DIV8 Gray counter, synchronised into REF
// ============================================================================
module tiavo_count (
  input  logic       ref_clk,
  input  logic       rst_n,        // REF domain, synchronised
  input  logic       div8_clk,
  input  logic       div8_rst_n,   // DIV8 domain, synchronised
  output logic [9:0] count
);
  logic [9:0] bin_d8, bin_next, gray_d8;
  logic [9:0] gray_s1, gray_s2;

  // DIV8 domain: the Gray value is a register, so one bit moves an edge
  assign bin_next = bin_d8 + 10'd1;

  always_ff @(posedge div8_clk or negedge div8_rst_n)
    if (!div8_rst_n) begin
      bin_d8 <= '0; gray_d8 <= '0;
    end else begin
      bin_d8  <= bin_next;
      gray_d8 <= bin_next ^ (bin_next >> 1);
    end

  // REF domain: two-flop synchroniser, then Gray to binary
  function automatic logic [9:0] gray2bin(input logic [9:0] g);
    logic [9:0] b;
    b[9] = g[9];
    for (int k = 8; k >= 0; k--) b[k] = b[k + 1] ^ g[k];
    return b;
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_s1 <= '0; gray_s2 <= '0; count <= '0;
    end else begin
      gray_s1 <= gray_d8;
      gray_s2 <= gray_s1;
      count   <= gray2bin(gray_s2);
    end
endmodule
