`timescale 1ns/1ps
// ============================================================================
// tiavo_acq.sv : pointer acquisition from the PPI, walk to a valid edge
// ============================================================================
// acquiring is high while acq, inj and run are set and the pointer is not acquired.
// ppi_seen records that acquiring was already high before a rising edge, so the PPI sampled
// there; on the following REF low load_now loads decoded + offset and sel, and the first
// pulse lands on that edge at the next rising edge.
// Decode: q_k = 1 when ph_k was above ph_(k+4), ideally four ones q_(e-3)..q_e, where e is
// the most recent edge to cross. Each candidate e scores 2 * (bits matching) +
// (q_e & ~q_(e+1)), and the lowest e wins a tie. One bubble inside the run or a stray one
// away from it leaves the true e at 7 matches and every other at 5.
// With preset set (manual mode only) the pointer loads P_det at the first REF low, without
// waiting for a PPI sample: the transistor loop bench starts its ring on a known edge.
// The walk steps +/-1 once every 16 cycles toward the nearer of P_det and P_det + 4, in
// integer mode only.
module tiavo_acq (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              inj,
  input  logic              acq,
  input  logic              preset,
  input  logic              spread,
  input  logic              acquired,
  input  logic [7:0]        ppi,
  input  logic [2:0]        ppi_off,
  input  logic [2:0]        p_det,
  input  logic [2:0]        pointer,
  output logic              acquiring,
  output logic [2:0]        dec,
  output logic              load_now,   // REF-low domain: load the pointer on this falling edge
  output logic [2:0]        load_p,     // decoded edge + offset, mod 8
  output logic              walking,
  output logic signed [2:0] i_walk
);
  logic       ppi_seen;
  logic [3:0] wcnt;
  logic [2:0] gap;  // P_det - pointer, mod 4, in 0..3

  assign acquiring = run & inj & acq & ~acquired;
  assign load_now  = acquiring & (ppi_seen | preset);

  // best score of the four-ones pattern, lowest e on a tie
  function automatic logic [2:0] decode(input logic [7:0] q);
    logic [2:0] e, k, arg;
    logic [3:0] match;
    logic [4:0] score, best;
    best = '0; arg = '0;
    for (int ei = 0; ei < 8; ei++) begin
      e = 3'(ei);
      match = '0;
      for (int ki = 0; ki < 8; ki++) begin
        k = 3'(ki);
        // pattern bit k is one when k is among e-3..e, i.e. (e - k) mod 8 < 4
        if (q[k] == (3'(e - k) < 3'd4)) match = match + 4'd1;
      end
      score = {match, 1'b0} + {4'd0, q[e] & ~q[3'(e + 3'd1)]};
      if (score > best) begin best = score; arg = e; end
    end
    return arg;
  endfunction

  assign dec    = decode(ppi);
  assign load_p = preset ? p_det : dec + ppi_off;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ppi_seen <= 1'b0;
    else        ppi_seen <= acquiring;

  assign gap    = {1'b0, 2'(p_det - pointer)};
  assign walking = run & inj & acq & acquired & ~spread & (gap != 3'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wcnt <= '0; i_walk <= '0;
    end else if (!walking) begin
      wcnt <= '0; i_walk <= '0;
    end else begin
      wcnt   <= wcnt + 4'd1;
      i_walk <= (wcnt == 4'd15) ? ((gap == 3'd3) ? -3'sd1 : 3'sd1) : 3'sd0;
    end
  end
endmodule
