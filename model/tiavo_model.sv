// ===========================================================================
// tiavo_model.sv: the logic around the ring model, with assertions
// ===========================================================================
`timescale 1ns/1fs

module tiavo_model (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  real         vdd,
  input  real         drift_mhz,
  input  real         rj_ps,
  output logic        locked,
  output logic        cal_fail,
  output logic        ring_dead
);

  // -------------------------------------------------------------------------
  // Logic and ring
  // -------------------------------------------------------------------------
  logic [2:0] band;
  logic [9:0] dac;
  logic [7:0] sel, ppi;
  logic [1:0] w;
  logic       inj_en, ppi_en, ring_en, bias_en, bias_fast, div8_clk, bb_early, pulse_ref;
  real        phase_ref, offset_ref;

  tiavo_ctrl u_ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .div8_clk(div8_clk), .bb_early(bb_early), .ppi(ppi),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .dac(dac), .sel(sel), .w(w), .inj_en(inj_en), .ppi_en(ppi_en),
    .ring_en(ring_en), .bias_en(bias_en), .bias_fast(bias_fast), .locked(locked),
    .cal_fail(cal_fail), .ring_dead(ring_dead));

  tiavo_ring_model u_ring (
    .ref_clk(ref_clk), .band(band), .dac(dac), .sel(sel), .w(w), .inj_en(inj_en),
    .ppi_en(ppi_en), .ring_en(ring_en), .bias_en(bias_en), .bias_fast(bias_fast), .vdd(vdd),
    .drift_mhz(drift_mhz), .rj_ps(rj_ps), .div8_clk(div8_clk), .bb_early(bb_early),
    .ppi(ppi), .phase_ref(phase_ref), .offset_ref(offset_ref), .pulse_ref(pulse_ref));

  // -------------------------------------------------------------------------
  // Register writes seen on the bus
  // -------------------------------------------------------------------------
  logic [15:0] ctrl_reg;
  logic [2:0]  p_det;
  int          n_div, period;

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_reg <= 16'h0581;
      p_det    <= 3'd0;
      n_div    <= 12;
      period   <= 1600;
    end else if (reg_we) begin
      case (reg_addr)
        4'd0: ctrl_reg <= reg_wdata;
        4'd5: p_det    <= reg_wdata[5:3];
        4'd7: if (reg_wdata == 16'd12 || reg_wdata == 16'd16) n_div <= int'(reg_wdata);
        4'd9: if (reg_wdata >= 16'd64 && !reg_wdata[0]) period <= int'(reg_wdata);
        default: ;
      endcase
    end

  wire spread_req = ctrl_reg[8] ? ctrl_reg[9] : ctrl_reg[5];

  // -------------------------------------------------------------------------
  // Pointer and step, from sel
  // -------------------------------------------------------------------------
  int  pointer, step, cycle;
  bit  pulse_now, pulse_prev;

  function automatic int onehot_index(input logic [7:0] s);
    for (int k = 0; k < 8; k++) if (s[k]) return k;
    return -1;
  endfunction

  // -------------------------------------------------------------------------
  // Assertions
  // -------------------------------------------------------------------------
  localparam int HIST = 1024;
  real phase_hist [HIST];
  int  step_hist  [HIST];
  int  miss_hist  [HIST];
  int  locked_cycles, integer_cycles, fail_count;
  localparam int LATENCY = 8;

  function automatic real wrap8(input real x);
    return x - 8.0 * $floor((x + 4.0) / 8.0);
  endfunction

  task automatic fail(input string what);
    fail_count++;
    if (fail_count <= 20) $display("ASSERT %.1f ns cycle %0d: %0s", $realtime, cycle, what);
  endtask

  initial begin
    fail_count = 0;
    cycle = 0;
    pointer = -1;
    step = 0;
    pulse_prev = 0;
    locked_cycles = 0;
    integer_cycles = 0;
  end

  always @(posedge ref_clk) begin
    real dphi, expect_edges;
    int  ssum, h, h0, h1, bad_windows, misses;
    #1;
    cycle++;
    h = cycle % HIST;
    pulse_now = pulse_ref;

    // sel one-hot
    if ((sel & (sel - 8'd1)) != 8'd0) fail($sformatf("sel %b is not one-hot", sel));

    // step in [-2, 1] between two pulses
    step = 0;
    if (pulse_now) begin
      if (pulse_prev && pointer >= 0) begin
        step = onehot_index(sel) - pointer;
        step = step - 8 * ((step + 4 + 16) / 8 - 2);
        if (step < -2 || step > 1) fail($sformatf("step %0d outside [-2, 1]", step));
      end
      pointer = onehot_index(sel);
    end
    pulse_prev = pulse_now;
    phase_hist[h] = phase_ref;
    step_hist[h] = step;

    // locked implies the lock rule: loss is two windows outside, or repeated PPI misses, so
    // the flag may stay up through one bad window. It must be down once three sliding
    // windows of 256 cycles in a row (two of the logic's own, wherever they sit) have each
    // been more than one DIV8 period off 256 x 8N edges plus their steps, or once the pulse
    // has landed more than two edges from the lock point on 12 of the last 16 cycles.
    locked_cycles = locked ? locked_cycles + 1 : 0;
    miss_hist[h] = pulse_now && (wrap8(offset_ref - u_ring.prc_zero()) > 2.0 ||
                                 wrap8(offset_ref - u_ring.prc_zero()) < -2.0);
    if (locked_cycles > LATENCY && cycle > HIST) begin
      bad_windows = 0;
      for (int w = 0; w < 3; w++) begin
        h1 = (cycle - LATENCY - 256 * w) % HIST;
        h0 = (cycle - LATENCY - 256 * (w + 1)) % HIST;
        ssum = 0;
        for (int k = 0; k < 256; k++)
          ssum += step_hist[(cycle - LATENCY - 256 * w - k) % HIST];
        expect_edges = 256.0 * 8.0 * real'(cal_fail ? 12 : n_div) + real'(ssum);
        dphi = phase_hist[h1] - phase_hist[h0];
        if (dphi - expect_edges > 64.0 || dphi - expect_edges < -64.0) bad_windows++;
      end
      if (bad_windows == 3)
        fail($sformatf("locked through three windows off their count (%.1f edges, %.1f expected)",
                       dphi, expect_edges));
      misses = 0;
      for (int k = 0; k < 16; k++) misses += miss_hist[(cycle - k) % HIST];
      if (misses >= 12)
        fail($sformatf("locked with the pulse off the lock point on %0d of 16 cycles", misses));
      if (!pulse_now) fail("locked, but no injection pulse");
    end

    // integer mode: i = 0 on a detector-valid edge within 64 cycles of the profile's end
    integer_cycles = (locked && !spread_req) ? integer_cycles + 1 : 0;
    if (integer_cycles > period + 64) begin
      if (step != 0) fail($sformatf("integer mode, but step %0d", step));
      if (pointer != int'(p_det) && pointer != (int'(p_det) + 4) % 8)
        fail($sformatf("integer mode, but pointer %0d is not a detector-valid edge", pointer));
    end
  end

endmodule
