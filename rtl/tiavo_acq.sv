`timescale 1ns/1ps
// ============================================================================
// tiavo_acq.sv : pointer acquisition from the PPI, walk to a valid edge
// ============================================================================
// acquiring is high while acq, inj and run are set and the pointer is not acquired.
// ppi_seen records that acquiring was already high before a rising edge, so the PPI sampled
// there. The next rising edge registers its decode (ppi_held), and the REF low after it loads
// decoded + offset and sel, so the first pulse lands on that edge at the rising edge after.
// The decode is registered a full period after the PPI's sample: through the pointer it
// did not fit in the half period to REF low at the slow corner.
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
  output logic [2:0]        dec,        // decode of the PPI's sample one rising edge back
  output logic              load_now,   // REF-low domain: load the pointer on this falling edge
  output logic [2:0]        load_p,     // decoded edge + offset, mod 8
  output logic              walking,
  output logic signed [2:0] i_walk
);
  logic       ppi_seen, ppi_held;
  logic [3:0] wcnt;
  logic [2:0] gap;  // P_det - pointer, mod 4, in 0..3

  assign acquiring = run & inj & acq & ~acquired;
  assign load_now  = acquiring & (ppi_held | preset);

  // best score of the four-ones pattern, lowest e on a tie
  function automatic logic [4:0] score(input logic [7:0] q, input logic [2:0] e);
    logic [3:0] match;
    match = '0;
    for (int ki = 0; ki < 8; ki++)
      // pattern bit k is one when k is among e-3..e, i.e. (e - k) mod 8 < 4
      if (q[ki] == (3'(e - 3'(ki)) < 3'd4)) match = match + 4'd1;
    return {match, 1'b0} + {4'd0, q[e] & ~q[3'(e + 3'd1)]};
  endfunction

  // the eight scores compared as a tree, the lower index winning each tie
  function automatic logic [2:0] decode(input logic [7:0] q);
    logic [4:0] s1 [4];
    logic [2:0] a1 [4];
    logic [4:0] s2 [2];
    logic [2:0] a2 [2];
    for (int j = 0; j < 4; j++) begin
      logic [4:0] lo, hi;
      lo = score(q, 3'(2 * j));
      hi = score(q, 3'(2 * j + 1));
      s1[j] = (hi > lo) ? hi : lo;
      a1[j] = (hi > lo) ? 3'(2 * j + 1) : 3'(2 * j);
    end
    for (int j = 0; j < 2; j++) begin
      s2[j] = (s1[2 * j + 1] > s1[2 * j]) ? s1[2 * j + 1] : s1[2 * j];
      a2[j] = (s1[2 * j + 1] > s1[2 * j]) ? a1[2 * j + 1] : a1[2 * j];
    end
    return (s2[1] > s2[0]) ? a2[1] : a2[0];
  endfunction

  assign load_p = preset ? p_det : dec + ppi_off;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ppi_seen <= 1'b0; ppi_held <= 1'b0; dec <= '0;
    end else begin
      ppi_seen <= acquiring;
      ppi_held <= acquiring & ppi_seen;
      dec      <= decode(ppi);
    end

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
