`timescale 1ns/1ps
// ============================================================================
// tiavo_ctrl.sv : Tiavo loop logic, top
// ============================================================================
// CTRL.auto selects the sequencer; without it the CTRL bits drive the blocks directly.
// dac, band and sel change just after the falling edge of ref_clk.
module tiavo_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div8_clk,
  input  logic        bb_early,
  input  logic [7:0]  ppi,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [2:0]  band,
  output logic [9:0]  dac,
  output logic [7:0]  sel,
  output logic [1:0]  w,
  output logic        inj_en,
  output logic        ppi_en,
  output logic        ring_en,
  output logic        bias_en,
  output logic        bias_fast,
  output logic        locked,
  output logic        cal_fail,
  output logic        ring_dead
);
  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------
  logic [1:0] rst_sync, d8_sync;
  logic       rst_i, d8_rst;

  // asynchronous assertion, release on the second rising edge
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_i = rst_sync[1];

  // The DIV8 side takes the REF-side reset, whose assertion follows rst_n at once: a ring
  // that gives no edge during reset still starts its counter from zero.
  always_ff @(posedge div8_clk or negedge rst_i)
    if (!rst_i) d8_sync <= 2'b00;
    else        d8_sync <= {d8_sync[0], 1'b1};
  assign d8_rst = d8_sync[1];

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  logic [11:0] ctrl;
  logic [13:0] preset;
  logic        preset_wr, n16, n_change, n_fallback;
  logic signed [15:0] mstep;
  logic [15:0] kff, bwait, period, kmeas, loss_count;
  logic [11:0] depth;
  logic [3:0]  thr;
  logic [2:0]  ppi_off, p_det;
  logic [12:0] cal_result;
  logic [14:0] status;

  // status fields
  logic [2:0]  p, pulse_p, load_p, dec, ppi_gap, state;
  logic signed [2:0] i, i_mash, i_walk;
  logic        acquired, acquiring, pulse_on, load_now, walking;
  logic [9:0]  track_code;

  tiavo_regs u_regs (
    .clk(ref_clk), .rst_n(rst_i), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .rdata(reg_rdata), .ctrl(ctrl), .preset(preset), .preset_wr(preset_wr), .mstep(mstep),
    .kff(kff), .thr(thr), .ppi_off(ppi_off), .p_det(p_det), .wtrim(w), .n16(n16),
    .n_change(n_change), .depth(depth), .period(period), .bwait(bwait), .n_fallback(n_fallback),
    .loss_count(loss_count), .cal_result(cal_result), .kmeas(kmeas),
    .track_code(track_code), .status(status));

  wire auto_on   = ctrl[8];
  wire spread_on = ctrl[9];
  wire lms_on    = ctrl[10];
  // CTRL[11], manual mode: the pointer loads P_det at once instead of from the PPI

  // ----------------------------------------------------------------------------
  // Sequencer, calibration, lock detection
  // ----------------------------------------------------------------------------
  logic [9:0]  count;
  logic        cal_start, cal_abort, cal_hold, cal_done, cal_failed, cal_dead, cal_ppi;
  logic [2:0]  cal_band;
  logic [9:0]  cal_code, cal_best;
  logic        seq_ring_en, seq_bias_fast, seq_inj, seq_acq, seq_track, lock_en, seq_locked;
  logic        prof_run, prof_halt, load, loss_inc, fail_flag, dead_flag, ref_flag;
  logic        ref_missing, ref_outage;
  logic [1:0]  load_src;
  logic        lock_ok, win_end, loss;
  logic        ppi_check, ppi_hit;
  logic        prof_active, prof_zero, prof_desc;
  logic [19:0] prof_mag;

  tiavo_count u_count (
    .ref_clk(ref_clk), .rst_n(rst_i), .div8_clk(div8_clk), .div8_rst_n(d8_rst),
    .count(count));

  tiavo_watch u_watch (
    .ref_clk(ref_clk), .rst_n(rst_i), .div8_clk(div8_clk), .div8_rst_n(d8_rst),
    .missing(ref_missing), .outage(ref_outage));

  tiavo_cal u_cal (
    .clk(ref_clk), .rst_n(rst_i), .start(cal_start), .abort(cal_abort), .n16(n16),
    .count(count), .ppi_edge(dec), .done(cal_done), .fail(cal_failed),
    .dead(cal_dead), .ppi_req(cal_ppi), .band(cal_band), .code(cal_code), .best(cal_best),
    .kmeas(kmeas));

  tiavo_seq u_seq (
    .clk(ref_clk), .rst_n(rst_i), .auto_on(auto_on), .spread_on(spread_on),
    .use_preset(preset[13]), .bwait(bwait), .n_change(n_change), .cal_done(cal_done),
    .cal_fail(cal_failed), .cal_dead(cal_dead), .acquired(acquired), .walking(walking),
    .lock_ok(lock_ok), .win_end(win_end), .loss(loss), .ref_outage(ref_outage),
    .prof_active(prof_active),
    .state(state), .ring_en(seq_ring_en), .bias_fast(seq_bias_fast), .inj(seq_inj),
    .acq(seq_acq), .track(seq_track), .lock_en(lock_en), .locked(seq_locked),
    .prof_run(prof_run), .prof_halt(prof_halt), .cal_start(cal_start),
    .cal_abort(cal_abort), .cal_hold(cal_hold), .load(load), .load_src(load_src),
    .n_fallback(n_fallback), .loss_inc(loss_inc), .cal_fail_flag(fail_flag),
    .ring_dead_flag(dead_flag), .ref_lost_flag(ref_flag));

  tiavo_lock u_lock (
    .clk(ref_clk), .rst_n(rst_i), .en(auto_on & lock_en), .n16(n16), .count(count), .i(i),
    .spread(prof_active), .ppi_check(ppi_check), .ppi_hit(ppi_hit), .lock_ok(lock_ok),
    .win_end(win_end), .loss(loss));

  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i)                   loss_count <= '0;
    else if (loss_inc && loss_count != 16'hffff) loss_count <= loss_count + 16'd1;

  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i)                        cal_result <= '0;
    else if (cal_done && !cal_dead)    cal_result <= {cal_band, cal_best};

  // ----------------------------------------------------------------------------
  // Mode: the CTRL bits by hand, or the sequencer
  // ----------------------------------------------------------------------------
  logic run_e, inj_e, track_e, ff_e, acq_e, spread_e, dither_e;

  assign run_e    = auto_on ? 1'b1        : ctrl[0];
  assign inj_e    = auto_on ? seq_inj     : ctrl[1];
  assign track_e  = auto_on ? seq_track   : ctrl[2];
  assign ff_e     = auto_on ? seq_inj     : ctrl[3];
  assign acq_e    = auto_on ? seq_acq     : ctrl[4];
  assign spread_e = auto_on ? prof_active : ctrl[5];
  assign dither_e = auto_on ? 1'b1        : ctrl[6];

  // ----------------------------------------------------------------------------
  // Profile and modulator
  // ----------------------------------------------------------------------------
  logic signed [15:0] m_hand;
  logic [15:0]        mag16, x16;
  logic               x_neg;
  logic signed [16:0] m16;

  tiavo_profile u_prof (
    .clk(ref_clk), .rst_n(rst_i), .run(auto_on & prof_run), .halt(prof_halt),
    .depth(depth), .period(period), .active(prof_active), .at_zero(prof_zero),
    .descending(prof_desc), .mag(prof_mag));

  assign m_hand = ctrl[5] ? mstep : 16'sd0;
  assign mag16  = prof_mag[19:4];

  // x = m + 1 with integer part -1 below zero
  logic               hand_neg;
  logic [15:0]        hand_x16;
  logic signed [16:0] hand_m16;

  assign hand_neg = m_hand[12];
  assign hand_x16 = {m_hand[11:0], 4'b0000};
  assign hand_m16 = {m_hand[12:0], 4'b0000};

  always_comb begin
    if (auto_on) begin
      x_neg = (mag16 != 16'd0);
      x16   = x_neg ? 16'd0 - mag16 : 16'd0;
      m16   = prof_active ? -$signed({1'b0, mag16}) : 17'sd0;
    end else begin
      x_neg = hand_neg;
      x16   = hand_neg ? hand_x16 : 16'd0;
      m16   = hand_m16;
    end
  end

  // the profile's four lowest bits and MSTEP's sign copies are not needed
  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_bits = ^{prof_mag[3:0], m_hand[15:13]};
  /* verilator lint_on UNUSEDSIGNAL */

  tiavo_mash u_mash (
    .clk(ref_clk), .rst_n(rst_i), .en(spread_e), .dither(dither_e), .x16(x16),
    .neg(x_neg), .i(i_mash));

  // ----------------------------------------------------------------------------
  // Pointer: acquisition, walk, step
  // ----------------------------------------------------------------------------
  tiavo_acq u_acq (
    .clk(ref_clk), .rst_n(rst_i), .run(run_e), .inj(inj_e), .acq(acq_e),
    .preset(~auto_on & ctrl[11]), .spread(spread_e),
    .acquired(acquired), .ppi(ppi), .ppi_off(ppi_off), .p_det(p_det), .pointer(p),
    .acquiring(acquiring), .dec(dec), .load_now(load_now), .load_p(load_p),
    .walking(walking), .i_walk(i_walk));

  assign i = spread_e ? i_mash : i_walk;

  tiavo_pointer u_ptr (
    .clk(ref_clk), .rst_n(rst_i), .run(run_e), .inj(inj_e), .acq(acq_e), .i(i),
    .load_now(load_now), .load_p(load_p), .p(p), .sel(sel), .acquired(acquired),
    .pulse_p(pulse_p), .pulse_on(pulse_on));

  // PPI result of the rising edge before last, checked against the pointer of its pulse
  logic [2:0] sample_p;
  logic       sample_on;

  assign ppi_gap = dec - (sample_p - ppi_off);

  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i) begin
      sample_p <= '0; sample_on <= 1'b0; ppi_check <= 1'b0; ppi_hit <= 1'b0;
    end else begin
      sample_p  <= pulse_p;
      sample_on <= pulse_on;
      ppi_check <= auto_on & lock_en & acquired & sample_on;
      ppi_hit   <= (ppi_gap <= 3'd2) || (ppi_gap >= 3'd6);
    end

  // ----------------------------------------------------------------------------
  // Tracking, feed-forward and its LMS trim
  // ----------------------------------------------------------------------------
  logic [9:0]  load_code, dac_track, saved_code;
  logic [15:0] kff_live;
  logic [2:0]  band_hand, band_auto;
  logic        step_up, step_down;
  logic        lms_step, lms_up;

  assign load_code = (load_src == 2'd0) ? cal_best :
                     (load_src == 2'd1) ? preset[9:0] : saved_code;

  // A PRESET write during BIAS acts as in manual mode, so a bench that writes it before
  // clearing CTRL.auto sees the same logic as with auto clear from reset.
  logic       in_bias, track_load;
  logic [9:0] track_load_code;

  assign in_bias         = (state == 3'd0);
  assign track_load      = auto_on ? (load | (preset_wr & in_bias)) : preset_wr;
  assign track_load_code = (auto_on & load) ? load_code : preset[9:0];

  // The feed-forward takes m one REF cycle late. The modulator registers its step on the
  // rising edge after m moves and the pointer takes it on the next REF low, where the code
  // would otherwise move too: the ring then slowed half a period before the pulse that
  // carries the step, and lost the edge in the period before it (doc/notes/loop-ff-timing.md).
  logic signed [16:0] m16_ff;

  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i) m16_ff <= '0;
    else        m16_ff <= m16;

  tiavo_track u_track (
    .clk(ref_clk), .rst_n(rst_i), .track(track_e), .ff(ff_e), .boost(auto_on),
    .bb_early(bb_early), .pulse_p(pulse_p), .pulse_on(pulse_on), .p_det(p_det), .thr(thr),
    .load(track_load), .load_code(track_load_code),
    .m16(m16_ff), .kff(auto_on ? kff_live : kff), .track_code(track_code), .dac(dac_track),
    .step_up(step_up), .step_down(step_down));

  // The trim takes each tracking step a cycle late: the step comes from the detector's
  // decision retimed on REF low, and the 16-bit count does not fit in the half period after it.
  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i) begin
      lms_step <= 1'b0; lms_up <= 1'b0;
    end else begin
      lms_step <= auto_on && lms_on && prof_active && !load && (step_up || step_down);
      // the tracking moving with the ramp means too little feed-forward
      lms_up   <= (step_down == prof_desc);
    end

  always_ff @(posedge ref_clk or negedge rst_i)
    if (!rst_i) begin
      saved_code <= 10'd512; kff_live <= '0; band_auto <= 3'd2; band_hand <= 3'd2;
    end else begin
      band_hand <= preset[12:10];
      if (prof_zero) saved_code <= track_code;
      if (preset_wr && auto_on && in_bias) band_auto <= preset[12:10];
      if (load && load_src == 2'd0) begin
        kff_live <= kmeas; band_auto <= cal_band;
      end else if (load && load_src == 2'd1) begin
        kff_live <= kff; band_auto <= preset[12:10];
      end else if (lms_step) begin
        if (lms_up) begin
          if (kff_live != 16'hffff) kff_live <= kff_live + 16'd1;
        end else begin
          if (kff_live != 16'h0000) kff_live <= kff_live - 16'd1;
        end
      end
    end

  // dac and band move on REF low, away from the pulse and the detector
  always_ff @(negedge ref_clk or negedge rst_i)
    if (!rst_i) begin
      dac <= 10'd512; band <= 3'd2;
    end else if (auto_on && cal_hold) begin
      dac <= cal_code; band <= cal_band;
    end else begin
      dac  <= dac_track;
      band <= auto_on ? band_auto : band_hand;
    end

  // ----------------------------------------------------------------------------
  // Outputs and status
  // ----------------------------------------------------------------------------
  logic spread_active;
  assign spread_active = auto_on ? (prof_active || state == 3'd5) : ctrl[5];

  assign ring_en   = auto_on ? seq_ring_en : ctrl[0];
  assign bias_en   = auto_on ? 1'b1 : ctrl[0];
  assign bias_fast = auto_on ? seq_bias_fast : (ctrl[0] & ctrl[7]);
  assign inj_en    = inj_e & acquired;
  assign ppi_en    = auto_on ? (seq_inj | cal_ppi) : acquiring;
  // The watchdog's flag is a DIV8 flop, so locked, and STATUS.locked with it, falls while
  // REF is stopped. Both paths are asynchronous to REF.
  assign locked    = auto_on & seq_locked & ~ref_missing;
  assign cal_fail  = auto_on & fail_flag;
  assign ring_dead = auto_on & dead_flag;

  assign status = {spread_active, i, auto_on & ref_flag, p, auto_on ? state : 3'd6, ring_dead,
                   cal_fail, locked, acquired};
endmodule
