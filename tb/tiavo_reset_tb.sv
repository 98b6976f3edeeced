`timescale 1ns/1ps
// ============================================================================
// tiavo_reset_tb.sv : reset test, no unknown output after reset
// ============================================================================
// Every output bit, reg_rdata at all sixteen addresses included, is sampled 2 ns after each
// REF edge from the first sample under reset on. rst_n is low from the start without an
// edge, and DIV8 gives no edge until well after reset, as from a ring that starts late.
// The DIV8 count, the REF watchdog's flops and the REF-loss flag are sampled too
// (unknown_state). The last line is "unknown_outputs = N", N being the number of output
// bits ever seen as X or Z.
module tiavo_reset_tb;
  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0, div8_clk = 1'b0, bb_early = 1'b0, reg_we = 1'b0;
  logic [7:0]  ppi = 8'h3c;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [1:0]  w;
  logic [9:0]  dac;
  logic [7:0]  sel;
  logic        inj_en, ppi_en, ring_en, bias_en, bias_fast, locked, cal_fail, ring_dead;

  tiavo_ctrl dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  bit div8_on = 1'b0;
  always #10 ref_clk = ~ref_clk;
  always #6.667 if (div8_on) div8_clk = ~div8_clk;

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------
  wire [46:0] outs = {reg_rdata, band, dac, sel, w, inj_en, ppi_en, ring_en, bias_en,
                      bias_fast, locked, cal_fail, ring_dead};
  wire  [22:0] state = {dut.count, dut.u_watch.ref_toggle, dut.u_watch.ref_sync,
                        dut.u_watch.ref_last, dut.u_watch.gap, dut.u_watch.lost,
                        dut.u_watch.ack_sync, dut.u_watch.lost_sync, dut.u_watch.lost_q,
                        dut.u_seq.ref_lost_flag};
  logic [46:0] seen_unknown = '0;
  logic [22:0] seen_state = '0;
  int  samples = 0;
  bit  mon_on = 1'b0;

  // a bit is known when it is 0 or 1: (o ^ o) is 0 there and x elsewhere
  task automatic sample();
    logic [46:0] o, flag;
    logic [22:0] c, cflag;
    o = outs;
    flag = o ^ o;
    c = state;
    cflag = c ^ c;
    samples++;
    for (int b = 0; b < 47; b++)
      if (flag[b] !== 1'b0) seen_unknown[b] = 1'b1;
    for (int b = 0; b < 23; b++)
      if (cflag[b] !== 1'b0) seen_state[b] = 1'b1;
  endtask

  always @(ref_clk) if (mon_on) begin
    #2;
    sample();
  end

  // the read address walks through the map on every REF low
  always @(negedge ref_clk) if (mon_on) reg_addr <= reg_addr + 4'd1;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int unknown_outputs;

  initial begin
    #1 mon_on = 1'b1;
    #44 rst_n = 1'b1;

    // BIAS and CAL with a dead ring, then with the ring running
    repeat (1600) @(posedge ref_clk);
    div8_on = 1'b1;
    repeat (3000) @(posedge ref_clk);

    // a second reset, asserted between edges
    #3 rst_n = 1'b0;
    #1 sample();
    repeat (3) @(posedge ref_clk);
    #7 rst_n = 1'b1;
    repeat (600) @(posedge ref_clk);

    // manual mode, the CTRL bits at today's reset
    @(negedge ref_clk);
    reg_we = 1'b1; reg_wdata = 16'h0081;
    force reg_addr = 4'd0;
    @(negedge ref_clk);
    reg_we = 1'b0;
    release reg_addr;
    repeat (200) @(posedge ref_clk);

    mon_on = 1'b0;
    unknown_outputs = $countones(seen_unknown);
    $display("samples = %0d", samples);
    $display("unknown_state = %0d", $countones(seen_state));
    for (int b = 0; b < 47; b++) if (seen_unknown[b]) $display("unknown output bit %0d", b);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end
endmodule
