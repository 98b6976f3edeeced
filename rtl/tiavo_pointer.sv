`timescale 1ns/1ps
// ============================================================================
// tiavo_pointer.sv : injection pointer and one-hot sel, REF low
// ============================================================================
// sel is loaded on the falling edge and held to the next one, so the pulse generators'
// latches pass it to the next rising edge, where the pulse lands on edge p.
// pulse_p and pulse_on keep the pulse just launched, whose detector decision is retimed on
// this REF low and read by tracking at the next rising edge.
module tiavo_pointer (
  input  logic              clk,        // ref_clk; this block uses its falling edge
  input  logic              rst_n,
  input  logic              run,
  input  logic              inj,
  input  logic              acq,
  input  logic signed [2:0] i,          // step, from the rising-edge domain
  input  logic              load_now,
  input  logic [2:0]        load_p,
  output logic [2:0]        p,
  output logic [7:0]        sel,
  output logic              acquired,
  output logic [2:0]        pulse_p,
  output logic              pulse_on
);
  logic [2:0] p_next;
  logic       acq_next;

  always_comb begin
    if (!(run & inj & acq)) acq_next = 1'b0;
    else if (load_now)      acq_next = 1'b1;
    else                    acq_next = acquired;
    p_next = load_now ? load_p : p + i;        // mod 8 by truncation
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p <= '0; sel <= '0; acquired <= 1'b0; pulse_p <= '0; pulse_on <= 1'b0;
    end else begin
      pulse_p  <= p;
      pulse_on <= |sel;
      p        <= p_next;
      acquired <= acq_next;
      sel      <= (inj & acq_next) ? (8'd1 << p_next) : 8'd0;
    end
  end
endmodule
