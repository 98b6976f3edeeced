`timescale 1ns/1ps
// ============================================================================
// tiavo_regs.sv : register block, REF domain
// ============================================================================
module tiavo_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic [11:0] ctrl,
  output logic [13:0] preset,
  output logic        preset_wr,
  output logic signed [15:0] mstep,
  output logic [15:0] kff,
  output logic [3:0]  thr,
  output logic [2:0]  ppi_off,
  output logic [2:0]  p_det,
  output logic [1:0]  wtrim,
  output logic        n16,
  output logic        n_change,
  output logic [11:0] depth,
  output logic [15:0] period,
  output logic [15:0] bwait,

  input  logic        n_fallback,
  input  logic [15:0] loss_count,
  input  logic [12:0] cal_result,
  input  logic [15:0] kmeas,
  input  logic [9:0]  track_code,
  input  logic [14:0] status
);
  logic refused;
  logic bad;

  // range check of the write in progress
  logic [15:0] wbad;
  assign wbad[0]  = (wdata[15:12] != 4'd0);
  assign wbad[1]  = (wdata[15:14] != 2'd0);
  assign wbad[2]  = ($signed(wdata) > 16'sd0) || ($signed(wdata) < -16'sd4095);
  assign wbad[3]  = 1'b0;
  assign wbad[4]  = (wdata[15:4] != 12'd0) || (wdata[3:0] == 4'd0);
  assign wbad[5]  = (wdata[15:6] != 10'd0);
  assign wbad[6]  = (wdata[15:2] != 14'd0);
  assign wbad[7]  = (wdata != 16'd12) && (wdata != 16'd16);
  assign wbad[8]  = (wdata > 16'd4095);
  assign wbad[9]  = wdata[0] || (wdata < 16'd64);
  assign wbad[10] = (wdata == 16'd0);
  assign wbad[15:11] = 5'b11111;
  assign bad = wbad[addr];

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= 12'h581;
      preset    <= 14'h0a00;
      preset_wr <= 1'b0;
      mstep     <= 16'sd0;
      kff       <= 16'd0;
      thr       <= 4'd8;
      ppi_off   <= 3'd6;
      p_det     <= 3'd0;
      wtrim     <= 2'd2;
      n16       <= 1'b0;
      n_change      <= 1'b0;
      depth     <= 12'd1966;
      period    <= 16'd1600;
      bwait     <= 16'd500;
      refused   <= 1'b0;
    end else begin
      preset_wr <= 1'b0;
      n_change      <= 1'b0;
      if (we) begin
        refused <= bad;
        if (!bad) begin
          case (addr)
            4'd0:  ctrl   <= wdata[11:0];
            4'd1:  begin preset <= wdata[13:0]; preset_wr <= 1'b1; end
            4'd2:  mstep  <= wdata;
            4'd3:  kff    <= wdata;
            4'd4:  thr    <= wdata[3:0];
            4'd5:  begin ppi_off <= wdata[2:0]; p_det <= wdata[5:3]; end
            4'd6:  wtrim  <= wdata[1:0];
            4'd7:  begin n16 <= wdata[4]; n_change <= (wdata[4] != n16); end
            4'd8:  depth  <= wdata[11:0];
            4'd9:  period <= wdata;
            4'd10: bwait  <= wdata;
            default: ;
          endcase
        end
      end
      // Calibration that cannot reach 800 MHz falls back to N = 12; a write in the same
      // cycle wins, so the fallback never hides a new request.
      if (n_fallback && !(we && !bad && addr == 4'd7)) n16 <= 1'b0;
    end
  end

  // read port
  always_comb begin
    case (addr)
      4'd0:    rdata = {4'd0, ctrl};
      4'd1:    rdata = {2'd0, preset};
      4'd2:    rdata = mstep;
      4'd3:    rdata = kff;
      4'd4:    rdata = {12'd0, thr};
      4'd5:    rdata = {10'd0, p_det, ppi_off};
      4'd6:    rdata = {14'd0, wtrim};
      4'd7:    rdata = n16 ? 16'd16 : 16'd12;
      4'd8:    rdata = {4'd0, depth};
      4'd9:    rdata = period;
      4'd10:   rdata = bwait;
      4'd11:   rdata = loss_count;
      4'd12:   rdata = {3'd0, cal_result};
      4'd13:   rdata = kmeas;
      4'd14:   rdata = {6'd0, track_code};
      default: rdata = {status, refused};
    endcase
  end
endmodule
