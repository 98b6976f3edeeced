`timescale 1ns/1ps
// Tiavo loop logic, top. REF domain (50 MHz): registers, MASH 1-1, tracking and
// feed-forward on the rising edge of ref_clk; pointer and sel on its falling edge.
// rst_n asserts asynchronously and is released on the second rising edge of ref_clk.
// Blocks not built yet (DIV8 Gray counter, SAR, sequencer, lock detector) leave
// locked = cal_fail = ring_dead = 0; bias_fast = CTRL.fast while run (the sequencer's BIAS
// state will drive it); div8_clk is kept for the counter.
// Output timing against REF:
//   sel          changes just after the falling edge (stable across the next rising edge)
//   dac, band    change just after the rising edge (registers)
//   ppi_en       combinational from CTRL (rising-edge) and acquired (falling-edge) registers
//   ring_en, bias_en, inj_en, w   follow CTRL/W (rising edge); inj_en also falls/rises with
//                acquired (falling edge)
module tiavo_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        div8_clk,         // for the DIV8 Gray counter, not built yet
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        bb_early,
  input  logic [7:0]  ppi,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [1:0]  band,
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
  logic [1:0]  rst_sync;
  logic        rst_i;
  logic [7:0]  ctrl;
  logic [11:0] preset;
  logic        preset_wr;
  logic signed [15:0] mstep, m;
  logic [15:0] kff;
  logic [3:0]  thr;
  logic [2:0]  ppi_off, p_det, p, pulse_p, load_p;
  logic        acquired, pulse_on, load_now, walking;
  logic signed [2:0] i_mash, i_walk, i;
  logic [9:0]  track_code;

  wire run = ctrl[0], inj = ctrl[1], track = ctrl[2], ff = ctrl[3];
  wire acq = ctrl[4], spread = ctrl[5], dither = ctrl[6], fast = ctrl[7];

  // reset: asynchronous assertion, release on the second rising edge
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_i = rst_sync[1];

  tiavo_regs u_regs (
    .clk(ref_clk), .rst_n(rst_i), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .rdata(reg_rdata), .ctrl(ctrl), .preset(preset), .preset_wr(preset_wr), .mstep(mstep),
    .kff(kff), .thr(thr), .ppi_off(ppi_off), .p_det(p_det), .wtrim(w),
    .acquired(acquired), .acquiring(ppi_en), .walking(walking), .pointer(p), .step(i),
    .track_code(track_code));

  assign m = spread ? mstep : 16'sd0;

  tiavo_mash u_mash (
    .clk(ref_clk), .rst_n(rst_i), .en(spread), .dither(dither), .m(m[12:0]), .i(i_mash));

  tiavo_acq u_acq (
    .clk(ref_clk), .rst_n(rst_i), .run(run), .inj(inj), .acq(acq), .spread(spread),
    .acquired(acquired), .ppi(ppi), .ppi_off(ppi_off), .p_det(p_det), .pointer(p),
    .ppi_en(ppi_en), .load_now(load_now), .load_p(load_p), .walking(walking),
    .i_walk(i_walk));

  // step: the modulator in spread, the walk in integer mode (0 once on a valid edge)
  assign i = spread ? i_mash : i_walk;

  tiavo_pointer u_ptr (
    .clk(ref_clk), .rst_n(rst_i), .run(run), .inj(inj), .acq(acq), .i(i),
    .load_now(load_now), .load_p(load_p), .p(p), .sel(sel), .acquired(acquired),
    .pulse_p(pulse_p), .pulse_on(pulse_on));

  tiavo_track u_track (
    .clk(ref_clk), .rst_n(rst_i), .track(track), .ff(ff), .bb_early(bb_early),
    .pulse_p(pulse_p), .pulse_on(pulse_on), .p_det(p_det), .thr(thr),
    .preset_wr(preset_wr), .preset(preset), .m(m), .kff(kff), .track_code(track_code),
    .dac(dac), .band(band));

  assign ring_en   = run;
  assign bias_en   = run;
  assign bias_fast = run & fast;
  assign inj_en    = inj & acquired;
  assign locked    = 1'b0;
  assign cal_fail  = 1'b0;
  assign ring_dead = 1'b0;
endmodule
