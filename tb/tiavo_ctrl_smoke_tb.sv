`timescale 1ns/1ps
// ============================================================================
// tiavo_ctrl_smoke_tb.sv : manual-mode smoke bench of tiavo_ctrl, lock detector
// ============================================================================
// REF rises at 20k + 10 ns. The bus changes on falling edges, and outputs are sampled 2 ns
// after an edge. The last line printed is "N passed, M failed".
module tiavo_ctrl_smoke_tb;
  logic        rst_n;            // X until the bench drives it low at t = 0
  logic        ref_clk = 1'b0, div8_clk = 1'b0, bb_early = 1'b0, reg_we = 1'b0;
  logic [7:0]  ppi = 8'h00;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [1:0]  w;
  logic [9:0]  dac;
  logic [7:0]  sel;
  logic        inj_en, ppi_en, ring_en, bias_en, bias_fast, locked, cal_fail, ring_dead;
  logic [53:0] dout;

  tiavo_ctrl dut (.*);
  tiavo_cosim cos (.din({reg_we, reg_wdata, reg_addr, ppi, bb_early, div8_clk, rst_n, ref_clk}),
                   .dout(dout));

  always #10 ref_clk = ~ref_clk;      // rising edges at 20k + 10 ns
  always #2.5 div8_clk = ~div8_clk;

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin n_fail++; $display("FAIL: %s (t = %0t)", what, $time); end
  endtask

  // CTRL bits
  localparam int RUN = 1, INJ = 2, TRK = 4, FF = 8, ACQ = 16, SPR = 32, DTH = 64;

  wire [2:0]        ptr  = dut.p;
  wire signed [2:0] step = dut.i;
  wire              acqd = dut.acquired;
  wire [36:0] outs = {reg_rdata, band, dac, sel, w, inj_en, ppi_en, ring_en, bias_en,
                      bias_fast, locked, cal_fail, ring_dead};

  // --- continuous monitors: no X after reset, cosim packing equal to the top's outputs
  int n_x = 0, n_pack = 0, n_mon = 0;
  bit mon_on = 1'b0;
  always @(ref_clk) if (mon_on) begin
    #2;
    n_mon++;
    if ($isunknown(outs) || $isunknown(dout)) n_x++;
    if (dout !== {reg_rdata, band[2], acqd, step, ptr, ring_dead, cal_fail, locked, bias_fast,
                  bias_en, ring_en, ppi_en, inj_en, w, sel, dac, band[1:0]}) n_pack++;
  end

  // n rising edges, then 2 ns for the registers to settle
  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
    #2;
  endtask

  // the next falling edge, where dac and band move
  task automatic ref_low();
    @(negedge ref_clk);
    #2;
  endtask

  // register write: bus set on a falling edge, taken on the next rising edge
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0; reg_wdata = 16'd0;
  endtask

  // read every register through the combinational read port (the bus is idle)
  logic [15:0] r [16];
  task automatic rdall();
    for (int a = 0; a < 16; a++) begin reg_addr = 4'(a); #0.01; r[a] = reg_rdata; end
    reg_addr = 4'd0;
  endtask

  // PPI pattern of a ring whose most recent edge to cross is e: ones at e-3..e
  function automatic logic [7:0] run_of(input int e);
    logic [7:0] q = 8'h00;
    for (int k = 0; k < 4; k++) q[(e - k + 8) % 8] = 1'b1;
    return q;
  endfunction

  // start acquisition with pattern q; returns the pointer loaded, checks the timing
  task automatic acquire(input logic [7:0] q, input int want, input string what);
    int n;
    wr(0, 16'd0);                           // drop any earlier acquisition
    @(negedge ref_clk); #2;
    ppi = q;
    @(negedge ref_clk);
    reg_addr = 4'd0; reg_wdata = 16'(RUN | INJ | ACQ); reg_we = 1'b1;
    @(posedge ref_clk);                     // CTRL written here (edge W)
    #2 check(ppi_en === 1'b1 && sel === 8'h00, {what, ": ppi_en up, no pulse yet"});
    @(negedge ref_clk); reg_we = 1'b0; #2;
    check(acqd === 1'b0, {what, ": not acquired on the REF low after the write edge"});
    @(negedge ref_clk); #2;                 // REF low after edge W+1, where the PPI sampled
    check(acqd === 1'b0, {what, ": not acquired on the REF low after the sampling edge"});
    @(negedge ref_clk); #2;                 // REF low after edge W+2, which registered the decode
    check(acqd === 1'b1 && ptr == 3'(want) && sel === 8'(1 << want) && ppi_en === 1'b0,
          $sformatf("%s: decode q=%b -> pointer %0d (want %0d), sel %b", what, q, ptr, want, sel));
  endtask

  // acquire at pointer p0, then expect n single steps 16 or more cycles apart, ending on p1
  task automatic walk(input logic [7:0] q, input int p0, input int p1, input int n, input string what);
    int steps, last, bad;
    acquire(q, p0, {what, ": start"});
    steps = 0; last = -100; bad = 0;
    for (int c = 0; c < 64; c++) begin
      @(negedge ref_clk); #2;
      if (step != 0) begin
        steps++;
        if ((step != 1 && step != -1) || c - last < 16) bad++;
        last = c;
      end
    end
    check(ptr == 3'(p1) && steps == n && bad == 0 && sel == 8'(1 << p1),
          $sformatf("%s: pointer %0d after %0d steps of +/-1, 16 cycles apart", what, ptr, steps));
  endtask

  // --- lock detector on its own: exact window counts, PPI hits and misses by hand
  logic       lu_en = 1'b0, lu_check = 1'b0, lu_hit = 1'b1;
  logic [9:0] lu_count = 10'd0;
  logic       lu_ok, lu_end, lu_loss;
  int         lu_half = 0;

  tiavo_lock u_lock_unit (
    .clk(ref_clk), .rst_n(rst_n), .en(lu_en), .n16(1'b0), .count(lu_count), .i(3'sd0),
    .spread(1'b0), .ppi_check(lu_check), .ppi_hit(lu_hit), .lock_ok(lu_ok),
    .win_end(lu_end), .loss(lu_loss));

  // a ring in lock gives 1.5 DIV8 counts a cycle
  always @(negedge ref_clk) begin
    lu_half  = lu_half + 3;
    lu_count = 10'(lu_half / 2);
  end

  // n cycles; cycle k misses when k mod period < 8 and miss_pat[k mod period] is set
  task automatic lock_drive(input int n, input int period, input logic [7:0] miss_pat,
                            output int n_loss, output int first);
    int k, phase;
    n_loss = 0;
    first  = -1;
    for (k = 0; k < n; k++) begin
      @(negedge ref_clk);
      phase    = k % period;
      lu_check = 1'b1;
      lu_hit   = !(phase < 8 && miss_pat[phase]);
      #5;
      if (lu_loss) begin
        n_loss++;
        if (first < 0) first = k;
      end
    end
    lu_check = 1'b0;
    lu_hit   = 1'b1;
  endtask

  int sum_i, n_i, imin, imax, p_prev, errs_sum, errs_hot;
  real mean;
  logic [9:0] d0;
  logic [15:0] v;

  initial begin
    // ---------------- reset
    rst_n = 1'b0;
    #1;
    mon_on = 1'b1;
    check(!$isunknown(outs), "no X on any output while rst_n is low");
    check(dac == 10'h200 && band == 3'd2 && sel == 8'h00 && w == 2'd2 && !inj_en && !ppi_en
          && ring_en && bias_en && bias_fast && !locked && !cal_fail && !ring_dead,
          "reset output values (BIAS: bias and ring on, filter bypassed)");
    #44 rst_n = 1'b1;
    cycles(3);
    rdall(); check(r[0] == 16'h0581 && r[1] == 16'h0a00 && r[2] == 16'h0000 && r[3] == 16'h0000 &&
          r[4] == 16'h0008 && r[5] == 16'h0006 && r[6] == 16'h0002 && r[7] == 16'h000c &&
          r[8] == 16'd1966 && r[9] == 16'd1600 && r[10] == 16'd500 && r[11] == 16'd0,
          "register reset values");
    check(r[15][7:5] == 3'd0 && bias_fast, "sequencer in BIAS after reset");
    wr(0, 16'(RUN));
    rdall(); check(r[15][7:5] == 3'd6 && !bias_fast && ring_en, "CTRL.auto = 0: manual mode");

    // ---------------- refused writes
    wr(2, 16'd1);            rdall(); check(r[2] == 16'h0000 && r[15][0], "MSTEP = +1 refused");
    wr(2, 16'(-4096));       rdall(); check(r[2] == 16'h0000 && r[15][0], "MSTEP = -4096 refused");
    wr(2, 16'(-4095));       rdall(); check(r[2] == 16'(-4095) && !r[15][0], "MSTEP = -4095 taken, status cleared");
    wr(4, 16'd0);            rdall(); check(r[4] == 16'h0008 && r[15][0], "TRACK T = 0 refused");
    wr(15, 16'hffff);        rdall(); check(r[15][0], "write to STATUS refused");
    wr(6, 16'd3);            rdall(); check(r[6] == 16'd3 && w == 2'd3 && !r[15][0], "W taken, status cleared");
    wr(7, 16'd13);           rdall(); check(r[7] == 16'd12 && r[15][0], "N = 13 refused");
    wr(9, 16'd1601);         rdall(); check(r[9] == 16'd1600 && r[15][0], "odd PERIOD refused");
    wr(9, 16'd62);           rdall(); check(r[9] == 16'd1600 && r[15][0], "PERIOD = 62 refused");
    wr(8, 16'd4096);         rdall(); check(r[8] == 16'd1966 && r[15][0], "DEPTH = 4096 refused");
    wr(10, 16'd0);           rdall(); check(r[10] == 16'd500 && r[15][0], "BWAIT = 0 refused");
    wr(11, 16'd5);           rdall(); check(r[11] == 16'd0 && r[15][0], "write to LOSS refused");
    wr(6, 16'd4);            rdall(); check(r[6] == 16'd3 && r[15][0], "W = 4 refused");
    wr(0, 16'h1000);         rdall(); check(r[0] == 16'(RUN) && r[15][0], "CTRL bit 12 refused");
    wr(6, 16'd2);
    wr(0, 16'(RUN));  #2     check(ring_en && bias_en && !inj_en && sel == 8'h00, "run: ring_en, bias_en");

    // ---------------- acquisition: eight run positions, offset 6, then offset 1
    for (int e = 0; e < 8; e++) acquire(run_of(e), (e + 6) % 8, $sformatf("run ending at %0d", e));
    wr(5, 16'h0001);
    acquire(run_of(5), 6, "offset 1");
    wr(5, 16'h0006);
    // one bubble: a hole inside the run, a stray one outside it
    acquire(run_of(4) & ~8'(1 << 3), (4 + 6) % 8, "hole at e-1");
    acquire(run_of(1) & ~8'(1 << 7), (1 + 6) % 8, "hole at e-2");
    acquire(run_of(6) | 8'(1 << 0),  (6 + 6) % 8, "stray one at e+2");
    acquire(run_of(2) | 8'(1 << 5),  (2 + 6) % 8, "stray one at e+3");
    acquire(run_of(3) | 8'(1 << 4),  (4 + 6) % 8, "fifth one at e+1 (pair at its crossing)");

    // ---------------- preset pointer (CTRL[11]): P_det loads on the REF low after the write
    wr(0, 16'd0);
    wr(5, 16'((3 << 3) | 6));
    @(negedge ref_clk); #2;
    ppi = run_of(0);
    @(negedge ref_clk);
    reg_addr = 4'd0; reg_wdata = 16'(RUN | INJ | ACQ | 16'h0800); reg_we = 1'b1;
    @(posedge ref_clk);
    @(negedge ref_clk); reg_we = 1'b0; #2;
    check(acqd === 1'b1 && ptr == 3'd3 && sel === 8'h08,
          $sformatf("preset pointer: P_det 3 loaded on the first REF low (pointer %0d, sel %b)", ptr, sel));
    wr(0, 16'd0);
    wr(5, 16'h0006);

    // ---------------- integer mode: walk to a detector-valid edge (P_det = 0: edges 0, 4)
    walk(run_of(5), 3, 4, 1, "walk 3 -> 4");
    walk(run_of(0), 6, 0, 2, "walk 6 -> 0 (tie, forward)");
    walk(run_of(7), 5, 4, 1, "walk 5 -> 4");
    n_i = 0;
    for (int n = 0; n < 200; n++) begin @(negedge ref_clk); #2; if (step != 0 || sel != 8'h10) n_i++; end
    check(n_i == 0, "integer mode on a valid edge: i = 0 and sel fixed for 200 cycles");

    // ---------------- spread: m = -0.48 edge, 1600 cycles, without and with dither
    wr(2, 16'(-1966));
    for (int dth = 0; dth < 2; dth++) begin
      wr(0, 16'(RUN | INJ | ACQ | SPR | (dth ? DTH : 0)));
      @(negedge ref_clk); #2;
      p_prev = ptr; sum_i = 0; imin = 9; imax = -9; errs_sum = 0; errs_hot = 0;
      for (int n = 0; n < 1600; n++) begin
        @(negedge ref_clk); #2;
        sum_i += step;
        if (step < imin) imin = step;
        if (step > imax) imax = step;
        if (ptr != 3'(p_prev + step)) errs_sum++;
        if (sel !== 8'(1 << ptr) || !$onehot(sel)) errs_hot++;
        p_prev = ptr;
      end
      mean = real'(sum_i) / 1600.0;
      $display("spread%s: step %0d..%0d, mean %.5f (m = %.5f)", dth ? " with dither" : "",
               imin, imax, mean, -1966.0 / 4096.0);
      check(imin >= -2 && imax <= 1, $sformatf("spread%0d: step range %0d..%0d within -2..1", dth, imin, imax));
      check(mean - (-1966.0 / 4096.0) < 0.002 && (-1966.0 / 4096.0) - mean < 0.002,
            $sformatf("spread%0d: mean step %.5f within 0.002 of m", dth, mean));
      check(errs_sum == 0, $sformatf("spread%0d: pointer = running sum of steps mod 8 (%0d errors)", dth, errs_sum));
      check(errs_hot == 0, $sformatf("spread%0d: sel one-hot on the pointer (%0d errors)", dth, errs_hot));
    end
    wr(0, 16'(RUN | INJ | ACQ));
    @(negedge ref_clk); #2;
    check(step == 0 && dut.u_mash.e1 == 0 && dut.u_mash.e2 == 0 && dut.u_mash.lfsr == 16'hace1,
          "spread off: i = 0, accumulators and dither clear");

    // ---------------- tracking (integer mode, pointer acquired on 4)
    acquire(run_of(6), 4, "acquire on edge 4 for tracking");
    wr(5, 16'((4 << 3) | 6));                       // P_det = 4: pointer valid as is
    cycles(40);
    check(ptr == 3'd4, "pointer on P_det = 4");
    d0 = dac;
    wr(1, 16'h0400 | 16'd500);  cycles(2);
    check(d0 != 10'd500 && dac == d0, "dac holds through the rising edge");
    ref_low();
    rdall(); check(dac == 10'd500 && band == 3'd1 && r[14] == 16'd500, "PRESET write loads track code and dac");
    wr(0, 16'(RUN | INJ | ACQ | TRK));
    bb_early = 1'b1; cycles(80); bb_early = 1'b0;
    wr(0, 16'(RUN | INJ | ACQ)); cycles(2);
    check(dac < 10'd500 && dac >= 10'd489, $sformatf("80 early decisions on P_det: dac 500 -> %0d (down ~10)", dac));
    d0 = dac;
    wr(0, 16'(RUN | INJ | ACQ | TRK)); cycles(80);  // late
    wr(0, 16'(RUN | INJ | ACQ)); cycles(2);
    check(dac > d0, $sformatf("80 late decisions on P_det: dac %0d -> %0d (up)", d0, dac));
    // P_det + 4: decision inverted
    wr(5, 16'((0 << 3) | 6));                       // P_det = 0: pointer 4 = P_det + 4
    #1 d0 = dac;
    wr(0, 16'(RUN | INJ | ACQ | TRK));
    bb_early = 1'b1; cycles(80); bb_early = 1'b0;
    wr(0, 16'(RUN | INJ | ACQ)); cycles(2);
    check(dac > d0, $sformatf("80 early decisions on P_det + 4 (inverted): dac %0d -> %0d (up)", d0, dac));
    // invalid pointer: spread with m = 0 holds the pointer (i = 0, no walk) on 4; P_det = 2
    wr(2, 16'd0);
    wr(5, 16'((2 << 3) | 6));
    #1 d0 = dac;
    wr(0, 16'(RUN | INJ | ACQ | SPR | TRK));
    bb_early = 1'b1; cycles(80); bb_early = 1'b0;
    check(ptr == 3'd4 && dac == d0, $sformatf("80 early decisions on an invalid pointer ignored (dac %0d)", dac));
    // threshold: T = 2 gives one LSB per 2 decisions
    wr(4, 16'd2); wr(5, 16'((4 << 3) | 6)); wr(0, 16'(RUN | INJ | ACQ | TRK));
    #1 d0 = dac; bb_early = 1'b1; cycles(20); bb_early = 1'b0;
    wr(0, 16'(RUN | INJ | ACQ)); cycles(2);
    check(d0 - dac >= 9 && d0 - dac <= 11, $sformatf("T = 2: 20 early decisions -> dac down %0d", d0 - dac));

    // ---------------- feed-forward: dac = track_code + round(m * K_ff)
    wr(1, 16'h0400 | 16'd500);
    wr(2, 16'(-1966)); wr(3, 16'h0050);             // K_ff = 5 codes per edge: -2.4 -> -2
    wr(0, 16'(RUN | INJ | ACQ | FF | SPR)); cycles(3);   // the term follows m by a cycle
    check(dac == 10'd498, $sformatf("feed-forward: dac = 500 + round(-0.48 * 5) = %0d", dac));
    wr(3, 16'h0068);                                // 6.5 codes per edge: -3.12 -> -3
    cycles(2);
    check(dac == 10'd497, $sformatf("feed-forward: dac = 500 + round(-0.48 * 6.5) = %0d", dac));
    wr(1, 16'h0400 | 16'd1); cycles(2); ref_low();
    check(dac == 10'd0, "feed-forward: clamp at 0");
    wr(0, 16'd0); cycles(2);
    check(sel == 8'h00 && !inj_en && !ring_en, "CTRL = 0 stops pulses and the ring");

    // ---------------- lock detector: a slipping ring's misses alternate with hits
    begin
      int n_loss, first;
      lu_en = 1'b1;
      lock_drive(1100, 8, 8'h00, n_loss, first);
      check(lu_ok && n_loss == 0, "lock detector: four clean windows give lock, no loss");
      lock_drive(1024, 100, 8'h01, n_loss, first);
      check(lu_ok && n_loss == 0, "lock detector: one miss in 100 cycles is no loss");
      // misses at 0, 3 and 4 of every 8 cycles, never more than two in a row
      lock_drive(64, 8, 8'b0001_1001, n_loss, first);
      check(n_loss > 0 && first >= 0 && first < 16,
            $sformatf("lock detector: slipping ring is a loss within 16 cycles (first %0d)",
                      first));
      check(!lu_ok, "lock detector: no lock_ok while slipping");
      lu_en = 1'b0;
      cycles(2);
      lu_en = 1'b1;
      lock_drive(1100, 8, 8'h00, n_loss, first);
      lock_drive(64, 8, 8'b0000_1111, n_loss, first);
      check(n_loss > 0 && first == 3, $sformatf("lock detector: four misses in a row (first %0d)",
                                                first));
      lu_en = 1'b0;
    end

    // ---------------- monitors
    mon_on = 1'b0;
    check(n_x == 0, $sformatf("no X on any output after reset (%0d samples)", n_mon));
    check(n_pack == 0, $sformatf("tiavo_cosim dout packing matches the top (%0d mismatches)", n_pack));
    check(!locked && !cal_fail && !ring_dead && !bias_fast, "unbuilt blocks' outputs at 0");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end
endmodule
