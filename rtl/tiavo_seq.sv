`timescale 1ns/1ps
// ============================================================================
// tiavo_seq.sv : start-up and lock sequencer
// ============================================================================
// A loss in LOCKED goes back to ACQ, and a second loss before lock has held for 4096
// cycles goes to CAL. TRACK that finds no lock in 16 windows counts as such a failure.
// A zero count in CAL is a dead ring: the ring is switched off for 16 cycles, BIAS runs
// again, then CAL.
// The bias filter is bypassed (bias_fast) in BIAS and CAL. The tracking code is loaded at the
// end of either with the bypass still on, and the sequencer stays there for three cycles
// until dac_track carries the loaded code, with the DAC on the calibration's final code
// meanwhile. bias_fast falls on entry to ACQ. A DAC step with the filter in use would kick
// the filtered bias for as long as the filter takes to settle (R37).
// A loss in spread restores the code saved at m = 0 and the profile's halt drops the
// feed-forward term to zero, the term one cycle after the code as the feed-forward follows
// the modulator. The bypass is raised with the load and held for four cycles, so it falls
// only once the DAC carries the restored code without the term.
// A REF outage from the watchdog counts in LOSS and sets ref_lost_flag from ACQ to STOP. It
// is a loss in LOCKED and STOP, and in ACQ and TRACK acquisition starts again. Outages are
// ignored in BIAS and CAL. There the ring starts, stops or runs on a search code, and DIV8
// is no time base for the watchdog, which can flag a running REF. The flag, like
// cal_fail_flag and ring_dead_flag, is cleared on the way out of IDLE.
module tiavo_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        auto_on,
  input  logic        spread_on,
  input  logic        use_preset,
  input  logic [15:0] bwait,
  input  logic        n_change,

  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_dead,
  input  logic        acquired,
  input  logic        walking,
  input  logic        lock_ok,
  input  logic        win_end,
  input  logic        loss,
  input  logic        ref_outage,
  input  logic        prof_active,

  output logic [2:0]  state,
  output logic        ring_en,
  output logic        bias_fast,
  output logic        inj,
  output logic        acq,
  output logic        track,
  output logic        lock_en,
  output logic        locked,
  output logic        prof_run,
  output logic        prof_halt,
  output logic        cal_start,
  output logic        cal_abort,
  output logic        cal_hold,     // the DAC on the calibration's code
  output logic        load,
  output logic [1:0]  load_src,     // 0 calibration, 1 PRESET, 2 code saved at m = 0
  output logic        n_fallback,
  output logic        loss_inc,
  output logic        cal_fail_flag,
  output logic        ring_dead_flag,
  output logic        ref_lost_flag
);
  localparam logic [2:0] S_BIAS = 3'd0, S_CAL = 3'd1, S_ACQ = 3'd2, S_TRACK = 3'd3,
                         S_LOCKED = 3'd4, S_STOP = 3'd5, S_IDLE = 3'd6;

  logic [15:0] timer;
  logic        restart, acq_drop, lost_once, cal_again, prof_was;
  logic [11:0] hold;
  logic [4:0]  track_wins;
  logic        in_lock, in_loop, lost, fail_attempt;
  logic [1:0]  handover;
  logic [2:0]  restore;

  assign in_lock      = (state == S_LOCKED) || (state == S_STOP);
  assign in_loop      = in_lock || (state == S_ACQ) || (state == S_TRACK);
  assign lost         = in_lock && (loss || ref_outage);
  assign fail_attempt = (state == S_TRACK) && win_end && !lock_ok && (track_wins == 5'd15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_BIAS; timer <= '0; restart <= 1'b0; acq_drop <= 1'b0; lost_once <= 1'b0;
      cal_again <= 1'b0; prof_was <= 1'b0; hold <= '0; track_wins <= '0; handover <= '0;
      restore <= '0;
      cal_start <= 1'b0; load <= 1'b0; load_src <= '0; n_fallback <= 1'b0; loss_inc <= 1'b0;
      cal_fail_flag <= 1'b0; ring_dead_flag <= 1'b0; ref_lost_flag <= 1'b0;
      prof_halt <= 1'b0; cal_abort <= 1'b0;
    end else begin
      cal_start  <= 1'b0;
      cal_abort  <= 1'b0;
      load       <= 1'b0;
      n_fallback <= 1'b0;
      loss_inc   <= 1'b0;
      prof_halt  <= 1'b0;
      acq_drop   <= 1'b0;
      prof_was   <= prof_active;
      if (restore != 3'd0) restore <= (restore == 3'd4) ? 3'd0 : restore + 3'd1;

      if (!auto_on) begin
        state <= S_IDLE; cal_abort <= 1'b1; prof_halt <= 1'b1; handover <= '0; restore <= '0;
      end else if (state == S_IDLE) begin
        state <= S_BIAS; timer <= '0; restart <= 1'b0;
        cal_fail_flag <= 1'b0; ring_dead_flag <= 1'b0; ref_lost_flag <= 1'b0;
        lost_once <= 1'b0;
      end else if (n_change && state != S_BIAS) begin
        // a new N: calibrate again
        state <= S_CAL; cal_start <= 1'b1; prof_halt <= 1'b1; cal_fail_flag <= 1'b0;
        lost_once <= 1'b0; handover <= '0;
      end else if (lost || fail_attempt) begin
        loss_inc  <= lost;
        prof_halt <= 1'b1;
        if (lost && prof_active) begin
          load <= 1'b1; load_src <= 2'd2; restore <= 3'd1;
        end
        lost_once <= 1'b1;
        hold      <= '0;
        if (lost_once) begin
          state <= S_CAL; cal_start <= 1'b1;
        end else begin
          state <= S_ACQ; acq_drop <= 1'b1;
        end
      end else if (ref_outage && in_loop) begin
        state <= S_ACQ; acq_drop <= 1'b1;
      end else begin
        case (state)
          S_BIAS: begin
            if (handover != 2'd0) begin
              handover <= handover + 2'd1;
              if (handover == 2'd3) begin
                state <= S_ACQ; acq_drop <= 1'b1;
              end
            end else if (timer >= bwait - 16'd1) begin
              timer <= '0; restart <= 1'b0;
              if (use_preset) begin
                load <= 1'b1; load_src <= 2'd1; handover <= 2'd1;
              end else begin
                state <= S_CAL; cal_start <= 1'b1;
              end
            end else begin
              timer <= timer + 16'd1;
            end
          end

          S_CAL: begin
            if (handover != 2'd0) begin
              handover <= handover + 2'd1;
              if (handover == 2'd3) begin
                state <= S_ACQ; acq_drop <= 1'b1;
              end
            end else if (cal_again) begin
              cal_again <= 1'b0; cal_start <= 1'b1;
            end else if (cal_done && cal_dead) begin
              ring_dead_flag <= 1'b1; restart <= 1'b1; state <= S_BIAS; timer <= '0;
            end else if (cal_done && cal_fail) begin
              // unreachable target: N = 12, integer mode, and calibrate again
              cal_fail_flag <= 1'b1; n_fallback <= 1'b1; cal_again <= 1'b1;
            end else if (cal_done) begin
              ring_dead_flag <= 1'b0;
              load <= 1'b1; load_src <= 2'd0; handover <= 2'd1;
            end
          end

          S_ACQ: begin
            if (!acq_drop && acquired && !walking) begin
              state <= S_TRACK; track_wins <= '0;
            end
          end

          S_TRACK: begin
            if (lock_ok) begin
              state <= S_LOCKED; hold <= '0;
            end else if (win_end) begin
              track_wins <= track_wins + 5'd1;
            end
          end

          S_LOCKED: begin
            if (hold == 12'hfff) lost_once <= 1'b0;
            else                 hold <= hold + 12'd1;
            if (prof_was && !prof_active) state <= S_STOP;
          end

          S_STOP: begin
            if (!walking) state <= S_LOCKED;
          end

          default: state <= S_BIAS;
        endcase
      end

      // REF outage
      if (ref_outage && auto_on && in_loop) begin
        loss_inc <= 1'b1; ref_lost_flag <= 1'b1;
      end
    end
  end

  // outputs
  assign ring_en   = !(state == S_BIAS && restart && timer < 16'd16);
  assign cal_hold  = (state == S_CAL);
  assign bias_fast = (state == S_BIAS) || (state == S_CAL) || (restore != 3'd0);
  assign inj       = (state == S_ACQ) || (state == S_TRACK) || in_lock;
  assign acq       = inj && !acq_drop;
  assign track     = (state == S_TRACK) || in_lock;
  assign lock_en   = track;
  assign locked    = in_lock;
  assign prof_run  = (state == S_LOCKED) && spread_on && !cal_fail_flag;
endmodule
