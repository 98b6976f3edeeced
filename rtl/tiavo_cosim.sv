`timescale 1ns/1ps
// d_cosim wrapper of tiavo_ctrl: one input vector and one output vector, because
// `ngspice vlnggen` takes the ports in Verilator's order, not the source's. In the d_cosim
// instance the nodes of each vector are listed from the MSB down (din[32] first).
//   din[0] ref_clk  din[1] rst_n  din[2] div8_clk  din[3] bb_early  din[11:4] ppi[7:0]
//   din[15:12] reg_addr  din[31:16] reg_wdata  din[32] reg_we
//   dout[1:0] band  dout[11:2] dac  dout[19:12] sel  dout[21:20] w  dout[22] inj_en
//   dout[23] ppi_en  dout[24] ring_en  dout[25] bias_en  dout[26] bias_fast  dout[27] locked
//   dout[28] cal_fail  dout[29] ring_dead  dout[32:30] pointer (probe)
//   dout[35:33] step i, two's complement (probe)  dout[36] acquired (probe)  dout[38:37] 0
// reg_rdata is not brought out (no room asked for); the probes are read by hierarchical
// reference, so this wrapper is for simulation only.
module tiavo_cosim (
  input  logic [32:0] din,
  output logic [38:0] dout
);
  logic [15:0] rdata_unused;

  tiavo_ctrl u_ctrl (
    .ref_clk(din[0]), .rst_n(din[1]), .div8_clk(din[2]), .bb_early(din[3]),
    .ppi(din[11:4]), .reg_addr(din[15:12]), .reg_wdata(din[31:16]), .reg_we(din[32]),
    .reg_rdata(rdata_unused),
    .band(dout[1:0]), .dac(dout[11:2]), .sel(dout[19:12]), .w(dout[21:20]),
    .inj_en(dout[22]), .ppi_en(dout[23]), .ring_en(dout[24]), .bias_en(dout[25]),
    .bias_fast(dout[26]), .locked(dout[27]), .cal_fail(dout[28]), .ring_dead(dout[29]));

  assign dout[32:30] = u_ctrl.p;
  assign dout[35:33] = u_ctrl.i;
  assign dout[36]    = u_ctrl.acquired;
  assign dout[38:37] = 2'b00;

  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_ok = ^rdata_unused;
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
