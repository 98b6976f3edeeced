`timescale 1ns/1ps
// ============================================================================
// tiavo_watch.sv : REF-loss watchdog, DIV8 domain
// ============================================================================
// REF is watched through its own toggle, which changes once a REF period (1.5 DIV8 cycles
// at 600 MHz). Up to a 1.2 GHz ring a running REF leaves at most two DIV8 cycles without a
// change, three when a synchroniser flop decides late, and four raise lost. Three missing
// pulses leave four or more with the ring above 500 MHz (five at 600 MHz).
// lost is held until the REF side has seen it (ack_sync), so an outage followed by a short
// return is still seen, and counted once.
module tiavo_watch (
  input  logic ref_clk,
  input  logic rst_n,        // REF domain, synchronised
  input  logic div8_clk,
  input  logic div8_rst_n,   // DIV8 domain, synchronised
  output logic missing,      // asynchronous: lost, or not yet cleared on the REF side
  output logic outage        // REF domain, one cycle an outage
);
  localparam logic [1:0] GAP_LIMIT = 2'd3;

  logic       ref_toggle, lost, lost_q;
  logic [1:0] ref_sync, ack_sync, lost_sync, gap;
  logic       ref_last, ref_moved;

  // REF toggle
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;

  // DIV8 domain: two-flop synchronisers ref_sync (REF toggle) and ack_sync (lost_sync[1])
  assign ref_moved = ref_sync[1] != ref_last;

  always_ff @(posedge div8_clk or negedge div8_rst_n)
    if (!div8_rst_n) begin
      ref_sync <= '0; ref_last <= 1'b0; ack_sync <= '0; gap <= '0; lost <= 1'b0;
    end else begin
      ref_sync <= {ref_sync[0], ref_toggle};
      ref_last <= ref_sync[1];
      ack_sync <= {ack_sync[0], lost_sync[1]};
      if (ref_moved)             gap <= '0;
      else if (gap != GAP_LIMIT) gap <= gap + 2'd1;
      if (gap == GAP_LIMIT && !ref_moved) lost <= 1'b1;
      else if (ack_sync[1])               lost <= 1'b0;
    end

  // REF domain: two-flop synchroniser lost_sync (lost)
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lost_sync <= '0; lost_q <= 1'b0;
    end else begin
      lost_sync <= {lost_sync[0], lost};
      lost_q    <= lost_sync[1];
    end

  assign outage  = lost_sync[1] & ~lost_q;
  assign missing = lost | lost_sync[1];
endmodule
