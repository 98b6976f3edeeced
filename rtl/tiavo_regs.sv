`timescale 1ns/1ps
// Tiavo register block, REF domain.
// Writes on the rising edge of ref_clk when reg_we = 1; reg_rdata is the register at
// reg_addr (combinational). A write outside a register's range, to a read-only or an
// unmapped address is refused: the register keeps its value and STATUS bit 0 is set until
// the next accepted write.
//   0 CTRL   [0x0081] 0 run, 1 inj, 2 track, 3 ff, 4 acq, 5 spread, 6 dither, 7 fast
//            (run and fast are set at reset: bias and ring come up with the logic and the
//            bias filter is bypassed, as the sequencer's first state, BIAS, will have them)
//   1 PRESET [0x0600] 9:0 DAC preset code, 11:10 band
//   2 MSTEP  [0x0000] signed mean step, 2^-12 edge, -4095..0
//   3 KFF    [0x0000] feed-forward gain, DAC codes per edge, 4 fraction bits
//   4 TRACK  [0x0008] 3:0 threshold T, 1..15
//   5 PTR    [0x0006] 2:0 PPI offset, 5:3 detector pointer P_det
//   6 W      [0x0002] 1:0 pulse-width trim
//   7 N      [0x000c] stored, read back only
//  14 TCODE  (read only) 9:0 tracking code
//  15 STATUS (read only) 0 write refused, 1 acquired, 2 acquiring (ppi_en), 3 walking,
//                        10:8 pointer, 14:12 step i (two's complement)
module tiavo_regs (
  input  logic        clk,
  input  logic        rst_n,        // synchronised reset, active low
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // register fields
  output logic [7:0]  ctrl,
  output logic [11:0] preset,
  output logic        preset_wr,    // one-cycle strobe: PRESET written this edge
  output logic signed [15:0] mstep,
  output logic [15:0] kff,
  output logic [3:0]  thr,
  output logic [2:0]  ppi_off,
  output logic [2:0]  p_det,
  output logic [1:0]  wtrim,
  // status inputs
  input  logic        acquired,
  input  logic        acquiring,
  input  logic        walking,
  input  logic [2:0]  pointer,
  input  logic [2:0]  step,
  input  logic [9:0]  track_code
);
  logic [15:0] n_reg;
  logic        refused;
  logic        bad;
  logic        thr_zero, step_out;

  assign thr_zero = (wdata[3:0] == 4'd0);
  assign step_out = ($signed(wdata) > 16'sd0) || ($signed(wdata) < -16'sd4095);

  // range check of the write in progress
  always_comb begin
    case (addr)
      4'd0, 4'd1, 4'd3, 4'd5, 4'd6, 4'd7: bad = 1'b0;
      4'd2:    bad = step_out;
      4'd4:    bad = thr_zero;
      default: bad = 1'b1;          // read-only or unmapped
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= 8'h81;
      preset    <= 12'h600;
      preset_wr <= 1'b0;
      mstep     <= 16'sd0;
      kff       <= 16'd0;
      thr       <= 4'd8;
      ppi_off   <= 3'd6;
      p_det     <= 3'd0;
      wtrim     <= 2'd2;
      n_reg     <= 16'd12;
      refused   <= 1'b0;
    end else begin
      preset_wr <= 1'b0;
      if (we) begin
        refused <= bad;
        if (!bad) begin
          case (addr)
            4'd0: ctrl    <= wdata[7:0];
            4'd1: begin preset <= wdata[11:0]; preset_wr <= 1'b1; end
            4'd2: mstep   <= wdata;
            4'd3: kff     <= wdata;
            4'd4: thr     <= wdata[3:0];
            4'd5: begin ppi_off <= wdata[2:0]; p_det <= wdata[5:3]; end
            4'd6: wtrim   <= wdata[1:0];
            4'd7: n_reg   <= wdata;
            default: ;
          endcase
        end
      end
    end
  end

  always_comb begin
    case (addr)
      4'd0:    rdata = {8'd0, ctrl};
      4'd1:    rdata = {4'd0, preset};
      4'd2:    rdata = mstep;
      4'd3:    rdata = kff;
      4'd4:    rdata = {12'd0, thr};
      4'd5:    rdata = {10'd0, p_det, ppi_off};
      4'd6:    rdata = {14'd0, wtrim};
      4'd7:    rdata = n_reg;
      4'd14:   rdata = {6'd0, track_code};
      4'd15:   rdata = {1'b0, step, 1'b0, pointer, 4'd0, walking, acquiring, acquired, refused};
      default: rdata = 16'd0;
    endcase
  end
endmodule
