// ===========================================================================
// tiavo_logic_tb.sv: self-checking logic bench around the ring model
// ===========================================================================
`timescale 1ns/1fs

module tiavo_logic_tb;

  logic        ref_clk;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, ring_dead;
  real         vdd = 1.8, drift_mhz = 0.0, rj_ps = 0.0;

  tiavo_model u_model (.*);

  // REF, held low while ref_on is clear; ref_on changes only with REF low
  logic ref_free = 1'b0, ref_on = 1'b1;
  always #10 ref_free = ~ref_free;
  assign ref_clk = ref_free & ref_on;

  // -------------------------------------------------------------------------
  // Register map
  // -------------------------------------------------------------------------
  localparam int CTRL = 0, PRESET = 1, MSTEP = 2, KFF = 3, TRACK = 4, PTR = 5, W = 6, N = 7;
  localparam int DEPTH = 8, PERIOD = 9, BWAIT = 10, LOSS = 11, CAL = 12, KMEAS = 13;
  localparam int TCODE = 14, STATUS = 15;
  localparam int CTRL_AUTO = 16'h0581, SPREAD_ON = 16'h0200;
  localparam int ST_LOCKED = 4;
  localparam int LOCK_CYCLES = 7500;            // 150 us
  localparam int FLAG_PERIODS = 4;              // locked low this soon after a missing pulse

  // -------------------------------------------------------------------------
  // Bookkeeping
  // -------------------------------------------------------------------------
  string dir;
  int    failures = 0, cases = 0, case_fail, assert0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_fail++;
      $display("  FAIL %0s: %0s", case_name, what);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
    #3;
  endtask

  task automatic wr(input int addr, input int data);
    @(negedge ref_clk);
    reg_addr = 4'(addr);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_wdata = 16'd0;
  endtask

  task automatic rd(input int addr, output int data);
    @(negedge ref_clk);
    reg_addr = 4'(addr);
    #1 data = int'(reg_rdata);
  endtask

  function automatic int field(input int value, input int msb, input int lsb);
    return (value >> lsb) & ((1 << (msb - lsb + 1)) - 1);
  endfunction

  // PPI offset from the model's PPI lag: the pointer is the decoded edge - 2 - lag
  function automatic int ppi_offset();
    int o;
    o = int'($floor(-1.5 - u_model.u_ring.ppi_lag_edges + 0.5));
    return ((o % 8) + 8) % 8;
  endfunction

  // -------------------------------------------------------------------------
  // DAC moves with the bias filter in use (R37)
  // -------------------------------------------------------------------------
  // With bias_fast low the DAC may move only as the tracking path moves it: its new value is
  // that of dac_track, its old value was dac_track's before, and the tracking code behind
  // them changed by tracking steps only (a REF edge with step_up or step_down and no load).
  // A change of the feed-forward term round(m * K_ff) by at most ff_max codes is a
  // feed-forward step. A larger change of the term, a move onto or off the tracking path,
  // and the arrival of any load of the tracking code on the DAC count as jumps. A load counts
  // even when it leaves the code where it was, and even when the DAC does not move.
  int  dac_jumps = 0, jumps0;
  bit  code_jump = 0, track_jump = 0;
  int  dac_last = -1, track_last = -1;
  int  ff_now = 0, ff_last = 0;

  // Largest feed-forward step. |m| moves by at most dm a cycle (2^-20 edge), on the steps
  // onto the top of the triangle and back to zero: dm = DEPTH * 256 - (PERIOD / 2 - 1) *
  // slope, slope = DEPTH * 512 / PERIOD truncated. The term takes m in 2^-16 edge and K_ff
  // with 4 fraction bits, and the LMS trim moves K_ff by at most one a cycle, so before
  // rounding it moves by at most (ceil(dm / 16) * K_ff + DEPTH * 16) / 2^20 codes, and
  // rounding adds one code.
  function automatic int ff_max();
    longint depth, period, slope, dm, kff;
    depth = longint'(u_model.u_ctrl.depth);
    period = longint'(u_model.u_ctrl.period);
    kff = longint'(u_model.u_ctrl.u_track.kff);
    slope = depth * 512 / period;
    dm = depth * 256 - (period / 2 - 1) * slope;
    return int'(((dm + 15) / 16 * kff + depth * 16) >> 20) + 1;
  endfunction

  // Read before the flops update: a load on this edge reaches dac_track on the next one, and
  // the term read here is the one dac_track takes on this edge.
  always @(posedge ref_clk) begin
    track_jump = code_jump;
    code_jump = u_model.u_ctrl.u_track.load;
    ff_last = ff_now;
    ff_now = u_model.u_ctrl.u_track.ff ? int'(u_model.u_ctrl.u_track.ffc) : 0;
  end

  always @(negedge ref_clk) begin
    int dac_now, track_now, ff_step;
    #1;
    dac_now = int'(u_model.u_ctrl.dac);
    track_now = int'(u_model.u_ctrl.dac_track);
    ff_step = (ff_now > ff_last) ? ff_now - ff_last : ff_last - ff_now;
    if (!rst_n) begin
      dac_last = -1;
    end else begin
      if (dac_last >= 0 && !u_model.bias_fast &&
          (track_jump || (dac_now != dac_last &&
           (dac_now != track_now || dac_last != track_last || ff_step > ff_max())))) begin
        dac_jumps++;
        if (dac_jumps <= 20)
          $display("  DAC JUMP %0s %.1f ns: %0d -> %0d, dac_track %0d -> %0d, ff %0d -> %0d%0s",
                   case_name, $realtime, dac_last, dac_now, track_last, track_now, ff_last,
                   ff_now, track_jump ? " loaded" : "");
      end
      dac_last = dac_now;
      track_last = track_now;
    end
  end

  // restores of the code saved at m = 0, and the code each one replaced
  int restores = 0, restore_from = -1, restore_to = -1;

  always @(posedge ref_clk)
    if (u_model.u_ctrl.load && u_model.u_ctrl.load_src == 2'd2) begin
      restores++;
      restore_from = int'(u_model.u_ctrl.track_code);
      restore_to = int'(u_model.u_ctrl.load_code);
    end

  // power-on and reset release with one parameter set
  task automatic start(input string name, input string params, input int seed);
    case_name = name;
    case_fail = 0;
    assert0 = u_model.fail_count;
    jumps0 = dac_jumps;
    rst_n = 1'b0;
    drift_mhz = 0.0;
    u_model.u_ring.load({dir, "/", params});
    check(u_model.u_ring.params_ok != 0, {"parameters ", params});
    vdd = u_model.u_ring.vdd_nom;
    u_model.u_ring.restart(seed);
    cycles(4);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(2);
    wr(PTR, ppi_offset());
  endtask

  task automatic finish_case();
    check(u_model.fail_count == assert0,
          $sformatf("%0d model assertions failed", u_model.fail_count - assert0));
    check(dac_jumps == jumps0,
          $sformatf("%0d DAC jumps with bias_fast low", dac_jumps - jumps0));
    cases++;
    if (case_fail != 0) failures++;
    $display("case %0s: %0s", case_name, case_fail == 0 ? "pass" : "fail");
  endtask

  // wait for locked, at most max_cycles; returns the cycles waited or -1
  task automatic wait_lock(input int max_cycles, output int waited);
    waited = 0;
    while (!locked && waited < max_cycles) begin
      cycles(1);
      waited++;
    end
    if (!locked) waited = -1;
  endtask

  // the ring's mean edges a reference cycle over n cycles (the model's own phase)
  task automatic edges_per_cycle(input int n, output real epc);
    real p0;
    p0 = u_model.phase_ref;
    cycles(n);
    epc = (u_model.phase_ref - p0) / real'(n);
  endtask

  // K_ff the ring needs at its calibrated code: 6.25 MHz per edge over the local slope
  function automatic real kff_true(input int band, input int code);
    real lsb;
    lsb = (u_model.u_ring.f_table(band, real'(code + 64)) -
           u_model.u_ring.f_table(band, real'(code - 64))) / 128.0;
    return 16.0 * 6.25 / lsb;
  endfunction

  // a cold start to lock, with the checks every lock must pass
  task automatic cold_lock(input int n_div, output int waited);
    int st, cal, km, code;
    real epc, kt;
    wait_lock(LOCK_CYCLES, waited);
    check(waited >= 0, "no lock within 150 us of reset");
    if (waited < 0) return;
    rd(STATUS, st);
    rd(CAL, cal);
    rd(KMEAS, km);
    code = field(cal, 9, 0);
    kt = kff_true(field(cal, 12, 10), code);
    check(field(st, 7, 5) == ST_LOCKED, $sformatf("state %0d, not LOCKED", field(st, 7, 5)));
    check(!cal_fail && !ring_dead, "cal_fail or ring_dead with the ring locked");
    check(field(st, 11, 11) == 0, "STATUS.ref_lost set with REF running");
    // A band is kept below 600 MHz at code 256, and K needs 128 codes either side.
    check(code >= 256 && code <= 895, $sformatf("calibrated code %0d outside 256..895", code));
    check(real'(km) > 0.75 * kt && real'(km) < 1.25 * kt,
          $sformatf("K_ff measured %0d, the ring's %.0f", km, kt));
    edges_per_cycle(256, epc);
    check(epc > 8.0 * n_div - 0.05 && epc < 8.0 * n_div + 0.05,
          $sformatf("%.3f edges a cycle in lock", epc));
    $display("  %0s: lock %.1f us, band %0d code %0d, K_ff %0d (ring %.0f)", case_name,
             (waited + 2) * 0.02, field(cal, 12, 10), code, km, kt);
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  task automatic case_cold_start(input string name, input string params);
    int waited;
    start(name, params, 11);
    cold_lock(12, waited);
    finish_case();
  endtask

  // N = 16 at the slow corner: beyond full scale, so cal_fail and back to 600 MHz
  task automatic case_unreachable();
    int waited, seen_fail;
    real epc;
    start("unreachable_800", "model_ss.txt", 12);
    wr(N, 16);
    seen_fail = 0;
    waited = 0;
    while (!(locked && seen_fail) && waited < 4 * LOCK_CYCLES) begin
      cycles(1);
      waited++;
      if (cal_fail) seen_fail = 1;
    end
    check(seen_fail != 0, "cal_fail never rose for an 800 MHz target");
    check(locked, "no lock at 600 MHz after the fall-back");
    if (locked) begin
      edges_per_cycle(256, epc);
      check(epc > 95.95 && epc < 96.05, $sformatf("%.3f edges a cycle after the fall-back", epc));
    end
    finish_case();
  endtask

  task automatic case_ring_dead();
    int st;
    start("ring_dead", "model_tt.txt", 13);
    u_model.u_ring.ring_dead = 1;
    cycles(2 * LOCK_CYCLES);
    rd(STATUS, st);
    check(ring_dead && field(st, 4, 4), "ring_dead not reported for a ring that does not run");
    check(!cal_fail, "a dead ring reported as cal_fail");
    check(!locked, "locked with a dead ring");
    u_model.u_ring.ring_dead = 0;
    finish_case();
  endtask

  // the next band up reads 0.1 MHz above the keep limit at code 256, one DIV8 count of a
  // 64-cycle window under 600 MHz, so the count lands on either side of it (R5)
  task automatic case_sar_threshold();
    int waited, b;
    start("sar_threshold", "model_tt.txt", 14);
    b = 0;
    while (b < 6 && u_model.u_ring.f_table(b + 1, 256.0) <= 600.0) b++;
    drift_mhz = 600.0 - 6.25 + 0.1 - u_model.u_ring.f_table(b + 1, 256.0);
    $display("  sar_threshold: band %0d at code 256 moved by %.2f MHz to 593.85", b + 1,
             drift_mhz);
    cold_lock(12, waited);
    finish_case();
  endtask

  // smallest LSB (slow corner), four ring phases against REF at reset release (C2)
  task automatic case_counter_phases();
    int waited;
    for (int s = 0; s < 4; s++) begin
      string name;
      name = $sformatf("counter_phases_%0d", s);
      start(name, "model_ss.txt", 20 + s);
      repeat (s) @(posedge ref_clk);
      cold_lock(12, waited);
      finish_case();
    end
  endtask

  // a drift of twice the hold range for 200 cycles, then none for up to settle cycles;
  // fell is set once locked drops
  task automatic slip_drift(input int settle, output int fell);
    drift_mhz = 2.0 * u_model.u_ring.prc_peak() / 0.16;
    fell = 0;
    for (int k = 0; k < 200; k++) begin
      cycles(1);
      if (!locked) fell = 1;
    end
    drift_mhz = 0.0;
    for (int k = 0; k < settle && !fell; k++) begin
      cycles(1);
      if (!locked) fell = 1;
    end
  endtask

  // locked from reset at N = 12, then one spread period in spread mode
  task automatic lock_in_mode(input bit spread, output int waited);
    cold_lock(12, waited);
    if (spread) begin
      wr(CTRL, CTRL_AUTO | SPREAD_ON);
      cycles(1600);
    end
  endtask

  // the ring pushed past the injection's hold range for 200 cycles: the slips must drop
  // locked, and the loop must lock again (C1)
  task automatic case_slip(input bit spread);
    int waited, loss0, loss1, fell;
    start(spread ? "slip_spread" : "slip_integer", "model_tt.txt", 15 + spread);
    lock_in_mode(spread, waited);
    rd(LOSS, loss0);
    // a frequency error of df MHz moves the phase 0.16 df edges a cycle
    slip_drift(1100, fell);
    check(fell != 0, "locked held through the slips");
    wait_lock(3 * LOCK_CYCLES, waited);
    check(waited >= 0, "no lock again after the slips");
    rd(LOSS, loss1);
    check(loss1 > loss0, $sformatf("LOSS %0d -> %0d", loss0, loss1));
    finish_case();
  endtask

  // slips in spread after a drift inside the hold range has moved the tracking code away
  // from the code saved at the last m = 0, so the restore moves the DAC
  task automatic case_slip_moved();
    int waited, loss0, loss1, fell, restores0, saved, moved;
    start("slip_spread_moved", "model_tt.txt", 24);
    cold_lock(12, waited);
    wr(CTRL, CTRL_AUTO | SPREAD_ON);
    cycles(1600);
    rd(LOSS, loss0);
    restores0 = restores;

    // drift from the next m = 0
    waited = 0;
    while (!u_model.u_ctrl.prof_zero && waited < 1700) begin
      cycles(1);
      waited++;
    end
    check(u_model.u_ctrl.prof_zero, "no m = 0 within one spread period");
    cycles(1);
    saved = int'(u_model.u_ctrl.saved_code);
    drift_mhz = 0.25 * u_model.u_ring.prc_peak() / 0.16;
    cycles(600);
    moved = int'(u_model.u_ctrl.track_code) - saved;
    check(locked, "lock lost by a drift of a quarter of the hold range");
    check(moved >= 4 || moved <= -4,
          $sformatf("tracking code moved by %0d codes from %0d", moved, saved));
    $display("  slip_spread_moved: tracking code %0d -> %0d by a %.2f MHz drift", saved,
             saved + moved, drift_mhz);

    // slips, before the next m = 0
    slip_drift(700, fell);
    check(fell != 0, "locked held through the slips");
    check(restores == restores0 + 1, $sformatf("%0d restores", restores - restores0));
    check(restore_to == saved && restore_from != restore_to,
          $sformatf("restore %0d -> %0d, %0d saved at m = 0", restore_from, restore_to, saved));
    $display("  slip_spread_moved: restore %0d -> %0d", restore_from, restore_to);
    wait_lock(3 * LOCK_CYCLES, waited);
    check(waited >= 0, "no lock again after the slips");
    rd(LOSS, loss1);
    check(loss1 > loss0, $sformatf("LOSS %0d -> %0d", loss0, loss1));
    finish_case();
  endtask

  // REF held low for a number of its pulses, from a REF low; t_miss and div8_miss mark the
  // first missing pulse, and low_through is cleared if locked was high on a missing pulse
  // from the FLAG_PERIODS-th on
  real t_unlock = -1.0;
  int  div8_edges = 0, div8_unlock = 0;

  always @(posedge u_model.div8_clk) div8_edges++;

  always @(negedge locked) begin
    t_unlock = $realtime;
    div8_unlock = div8_edges;
  end

  task automatic ref_outage(input int pulses, output real t_miss, output int div8_miss,
                            output bit low_through);
    int k;
    @(negedge ref_free);
    ref_on = 1'b0;
    @(posedge ref_free);
    t_miss = $realtime;
    div8_miss = div8_edges;
    t_unlock = -1.0;
    low_through = 1;
    for (k = 1; k < pulses; k++) begin
      @(posedge ref_free);
      if (k >= FLAG_PERIODS && locked) low_through = 0;
    end
    @(negedge ref_free);
    ref_on = 1'b1;
  endtask

  // in lock, three missing REF pulses, then REF stopped for 5 us: each outage must drop
  // locked at once, set STATUS.ref_lost and count one loss, and the loop must lock again
  // within 150 us of REF's return (R51)
  task automatic case_ref_loss(input bit spread);
    int  waited, loss0, loss1, st, div8_miss, flag_div8, pulses, left, e, k;
    real t_miss, flag_ns;
    bit  low_through;
    start(spread ? "ref_loss_spread" : "ref_loss_integer", "model_tt.txt", 25 + spread);
    lock_in_mode(spread, waited);

    for (e = 0; e < 2; e++) begin
      pulses = (e == 0) ? 3 : 250;
      rd(STATUS, st);
      rd(LOSS, loss0);
      check(locked && (!spread || field(st, 15, 15) == 1),
            $sformatf("not locked%0s before %0d missing pulses", spread ? " in spread" : "",
                      pulses));
      ref_outage(pulses, t_miss, div8_miss, low_through);
      check(low_through, $sformatf("%0d missing pulses: locked high during the outage",
                                   pulses));

      // the sequencer leaves LOCKED as REF returns, then locks again
      left = 0;
      for (k = 0; k < 8 && !left; k++) begin
        cycles(1);
        if (u_model.u_ctrl.state != 3'(ST_LOCKED)) left = 1;
      end
      flag_ns = (t_unlock >= t_miss) ? t_unlock - t_miss : -1.0;
      flag_div8 = (t_unlock >= t_miss) ? div8_unlock - div8_miss : -1;
      check(flag_ns >= 0.0 && flag_ns <= 20.0 * FLAG_PERIODS,
            $sformatf("%0d missing pulses: locked fell %.1f ns after the first", pulses,
                      flag_ns));
      check(left != 0, $sformatf("%0d missing pulses: still LOCKED 8 cycles after REF's return",
                                 pulses));
      wait_lock(LOCK_CYCLES - k, waited);
      check(waited >= 0, $sformatf("%0d missing pulses: no lock within 150 us of REF's return",
                                   pulses));
      rd(STATUS, st);
      rd(LOSS, loss1);
      check(field(st, 11, 11) == 1, $sformatf("%0d missing pulses: STATUS.ref_lost clear",
                                             pulses));
      check(loss1 == loss0 + 1, $sformatf("%0d missing pulses: LOSS %0d -> %0d", pulses, loss0,
                                          loss1));
      $display("  %0s: %0d missing pulses, locked fell %.1f ns (%0d DIV8 cycles) after the first, lock again %.1f us after REF's return",
               case_name, pulses, flag_ns, flag_div8, waited < 0 ? -1.0 : (k + waited) * 0.02);

      // past the 4096 cycles after which a loss goes to ACQ again, not to CAL
      if (e == 0) cycles(4200);
    end

    // the flag clears with CTRL.auto, as cal_fail and ring_dead do
    wr(CTRL, CTRL_AUTO & ~16'h0100);
    cycles(2);
    wr(CTRL, CTRL_AUTO);
    cycles(2);
    rd(STATUS, st);
    check(field(st, 11, 11) == 0, "STATUS.ref_lost not cleared by CTRL.auto");
    finish_case();
  endtask

  // spread on, then off: the stop sequence ends on a detector-valid edge with i = 0 (R6)
  task automatic case_spread_on_off();
    int waited, st, ptr_det, seen_off;
    real epc;
    start("spread_on_off", "model_tt.txt", 17);
    cold_lock(12, waited);
    wr(CTRL, CTRL_AUTO | SPREAD_ON);
    cycles(200);
    rd(STATUS, st);
    check(field(st, 15, 15) == 1, "spread not active 200 cycles after spread_on");
    edges_per_cycle(1600, epc);
    check(epc > 96.0 - 0.24 - 0.03 && epc < 96.0 - 0.24 + 0.03,
          $sformatf("%.3f edges a cycle over one spread period (95.76 expected)", epc));
    check(locked, "lock lost in spread");
    wr(CTRL, CTRL_AUTO);
    seen_off = 0;
    for (int k = 0; k < 1800 && !seen_off; k += 8) begin
      rd(STATUS, st);
      if (field(st, 15, 15) == 0) seen_off = 1;
      cycles(7);
    end
    check(seen_off != 0, "spread still active 1800 cycles after spread_on fell");
    cycles(64);
    rd(STATUS, st);
    rd(PTR, ptr_det);
    ptr_det = field(ptr_det, 5, 3);
    check(field(st, 14, 12) == 0, $sformatf("step %0d in integer mode", field(st, 14, 12)));
    check(field(st, 10, 8) == ptr_det || field(st, 10, 8) == ((ptr_det + 4) % 8),
          $sformatf("pointer %0d is not a detector-valid edge", field(st, 10, 8)));
    check(locked, "lock lost by the stop sequence");
    edges_per_cycle(256, epc);
    check(epc > 95.95 && epc < 96.05, $sformatf("%.3f edges a cycle after the stop", epc));
    finish_case();
  endtask

  // a 5% disturbance for 20 us: loss, then lock again within 150 us of its end
  task automatic case_loss_recovery();
    int waited, loss0, loss1, fell;
    start("loss_recovery", "model_tt.txt", 18);
    cold_lock(12, waited);
    rd(LOSS, loss0);
    drift_mhz = 30.0;
    fell = 0;
    for (int k = 0; k < 1000; k++) begin
      cycles(1);
      if (!locked) fell = 1;
    end
    drift_mhz = 0.0;
    check(fell != 0, "locked held through a 5% frequency error");
    wait_lock(LOCK_CYCLES, waited);
    check(waited >= 0, "no lock within 150 us after the disturbance");
    rd(LOSS, loss1);
    check(loss1 > loss0, $sformatf("LOSS %0d -> %0d", loss0, loss1));
    finish_case();
  endtask

  // refused writes leave every register and the lock as they were
  task automatic case_refused();
    int waited, old_value [16], new_value [16], st;
    int bad_addr [8], bad_data [8];
    // Icarus 13 (vvp) crashes on an index declared in the for statement of an automatic
    // task once a called task has waited, so the indices are declared here.
    int a, k;
    start("refused_writes", "model_tt.txt", 19);
    cold_lock(12, waited);
    bad_addr = '{N, PERIOD, PERIOD, DEPTH, TRACK, MSTEP, STATUS, LOSS};
    bad_data = '{13, 63, 1601, 4096, 0, 5, 0, 7};
    for (a = 0; a < 11; a++) rd(a, old_value[a]);
    for (k = 0; k < 8; k++) begin
      wr(bad_addr[k], bad_data[k]);
      rd(STATUS, st);
      check(field(st, 0, 0) == 1, $sformatf("write of %0d to %0d not refused", bad_data[k],
                                             bad_addr[k]));
    end
    for (a = 0; a < 11; a++) begin
      rd(a, new_value[a]);
      check(new_value[a] == old_value[a],
            $sformatf("register %0d changed %0h -> %0h by a refused write", a, old_value[a],
                      new_value[a]));
    end
    check(locked, "lock lost by refused writes");
    wr(TRACK, old_value[TRACK]);
    rd(STATUS, st);
    check(field(st, 0, 0) == 0, "refused not cleared by an accepted write");
    finish_case();
  endtask

  // +/-50 mV supply steps in lock, each held 40 us (R27)
  task automatic case_supply_step();
    int waited, loss0, loss1, fell;
    real v0;
    start("supply_step", "model_tt.txt", 21);
    cold_lock(12, waited);
    rd(LOSS, loss0);
    v0 = vdd;
    fell = 0;
    for (int s = 0; s < 4; s++) begin
      vdd = (s == 0) ? v0 - 0.05 : (s == 2) ? v0 + 0.05 : v0;
      for (int k = 0; k < 2000; k++) begin
        cycles(1);
        if (!locked) fell = 1;
      end
    end
    rd(LOSS, loss1);
    check(!fell && loss1 == loss0, "lock lost on a 50 mV supply step");
    finish_case();
  endtask

  // PPI flops with a 100 ps aperture: bubbles at acquisition must not stop the lock (R8)
  task automatic case_ppi_bubbles();
    int waited;
    start("ppi_bubbles", "model_tt.txt", 23);
    u_model.u_ring.ppi_aperture_edges = 100e-3 / (1e3 / 4800.0);
    cold_lock(12, waited);
    finish_case();
  endtask

  // manual mode, as the transistor loop bench drives it
  task automatic case_manual();
    int st, b, code;
    real off, worst;
    start("manual_mode", "model_tt.txt", 22);
    b = 0;
    while (b < 6 && u_model.u_ring.f_table(b + 1, 256.0) <= 600.0) b++;
    code = 0;
    while (code < 1023 && u_model.u_ring.f_table(b, real'(code)) < 600.0) code++;
    wr(PRESET, (b << 10) | code);
    wr(KFF, int'(kff_true(b, code)));
    wr(CTRL, 16'h009f);
    cycles(200);
    rd(STATUS, st);
    check(field(st, 1, 1) == 1, "pointer not acquired in manual mode");
    worst = 0.0;
    for (int k = 0; k < 500; k++) begin
      cycles(1);
      off = u_model.offset_ref - u_model.u_ring.prc_zero();
      off = off - 8.0 * $floor((off + 4.0) / 8.0);
      if (off > worst) worst = off;
      if (-off > worst) worst = -off;
    end
    check(worst < 0.5, $sformatf("pulse offset %.2f edges from the PRC zero in manual mode",
                                 worst));
    finish_case();
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------
  // +vcd=FILE runs the lock and spread cases alone and dumps the logic's activity for the
  // flow's power report (a build with --trace writes it)
  string vcd;

  initial begin
    if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, u_model.u_ctrl);
      case_cold_start("cold_start_typical", "model_tt.txt");
      case_spread_on_off();
    end else begin
      case_cold_start("cold_start_typical", "model_tt.txt");
      case_cold_start("cold_start_slow", "model_ss.txt");
      case_unreachable();
      case_ring_dead();
      case_sar_threshold();
      case_counter_phases();
      case_slip(1'b0);
      case_slip(1'b1);
      case_spread_on_off();
      case_loss_recovery();
      case_refused();
      case_supply_step();
      case_ppi_bubbles();
      case_manual();
      case_slip_moved();
      case_ref_loss(1'b0);
      case_ref_loss(1'b1);
    end
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
