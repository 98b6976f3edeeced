`timescale 1ns/1ps
// ============================================================================
// tiavo_cosim.sv : tiavo_ctrl in one input and one output vector
// ============================================================================
// ngspice vlnggen takes ports in Verilator's order, so d_cosim sees two vectors only.
// In the d_cosim instance each vector is listed from its MSB down (din[32] first).
//
//   din[0]      ref_clk        dout[1:0]    band[1:0]      dout[29]     ring_dead
//   din[1]      rst_n          dout[11:2]   dac[9:0]       dout[32:30]  pointer (probe)
//   din[2]      div8_clk       dout[19:12]  sel[7:0]       dout[35:33]  step i (probe)
//   din[3]      bb_early       dout[21:20]  w[1:0]         dout[36]     acquired (probe)
//   din[11:4]   ppi[7:0]       dout[22]     inj_en         dout[37]     band[2]
//   din[15:12]  reg_addr[3:0]  dout[23]     ppi_en         dout[53:38]  reg_rdata[15:0]
//   din[31:16]  reg_wdata      dout[24]     ring_en
//   din[32]     reg_we         dout[25]     bias_en
//                              dout[26]     bias_fast
//                              dout[27]     locked
//                              dout[28]     cal_fail
//
// The step is two's complement. The probes are hierarchical references, so this wrapper is
// for simulation only.
module tiavo_cosim (
  input  logic [32:0] din,
  output logic [53:0] dout
);
  logic [2:0] band;

  tiavo_ctrl u_ctrl (
    .ref_clk(din[0]), .rst_n(din[1]), .div8_clk(din[2]), .bb_early(din[3]),
    .ppi(din[11:4]), .reg_addr(din[15:12]), .reg_wdata(din[31:16]), .reg_we(din[32]),
    .reg_rdata(dout[53:38]),
    .band(band), .dac(dout[11:2]), .sel(dout[19:12]), .w(dout[21:20]),
    .inj_en(dout[22]), .ppi_en(dout[23]), .ring_en(dout[24]), .bias_en(dout[25]),
    .bias_fast(dout[26]), .locked(dout[27]), .cal_fail(dout[28]), .ring_dead(dout[29]));

  assign dout[1:0]   = band[1:0];
  assign dout[37]    = band[2];
  assign dout[32:30] = u_ctrl.p;
  assign dout[35:33] = u_ctrl.i;
  assign dout[36]    = u_ctrl.acquired;
endmodule
