`timescale 1ns/1ps
// ============================================================================
// tiavo_cal.sv : SAR frequency calibration and K measurement
// ============================================================================
// The band is decided on 64-cycle windows at code 256. A band is kept only when its count
// there is at least one below target: with the count's phase free it reads 6.25 MHz either
// way, and a band kept on an equal count can run above 600 MHz at code 256 and land the code
// below 256. 600 MHz then lands at codes 256..(768 + 6.25 MHz / LSB), inside the 128..895
// that the K measurement needs.
// The code is searched on 256-cycle windows by ten signed steps (256 .. 1) with one
// redundant 32, then a last window takes one LSB back if the count is not below target.
// K comes from two windows at +/-128 codes, as K_ff = 64 * span / (count difference) in
// 1/16 code per edge. Last, two PPI samples 16 cycles apart give the residual in 1/16 edge
// a cycle, and the code moves by that times K_ff.
// Every window starts 8 cycles after its code, to let the ring and the synchroniser settle.
module tiavo_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        n16,
  input  logic [9:0]  count,
  input  logic [2:0]  ppi_edge,
  output logic        done,
  output logic        fail,
  output logic        dead,
  output logic        ppi_req,
  output logic [2:0]  band,
  output logic [9:0]  code,
  output logic [9:0]  best,
  output logic [15:0] kmeas
);
  typedef enum logic [2:0] {C_IDLE, C_BAND, C_FINE, C_LAST, C_KHI, C_KLO, C_KDIV, C_PPI}
    cal_state_t;

  localparam logic [8:0] SETTLE = 9'd8;

  cal_state_t  st;
  logic        busy, counting, wdone, n16_q;
  logic [8:0]  timer;
  logic [9:0]  c0, res, res_hi, lo, hi;
  logic [1:0]  bidx;
  logic [3:0]  fidx;
  logic [9:0]  weight;
  logic [10:0] code_up, code_down;
  logic [9:0]  t64, t256;
  logic signed [10:0] dcount;
  logic [15:0] div_num, quo;
  logic        div_start, div_busy, div_done;
  logic        ppi_second;
  logic [2:0]  e1;
  logic signed [2:0]  drift;
  logic signed [20:0] corr_prod;
  logic signed [12:0] corr;
  logic signed [12:0] moved;
  logic [9:0]         moved_code;

  assign t64  = n16_q ? 10'd128 : 10'd96;
  assign t256 = n16_q ? 10'd512 : 10'd384;
  assign res  = count - c0;
  assign wdone = busy && counting && (timer == 9'd0) &&
                 (st == C_BAND || st == C_FINE || st == C_LAST || st == C_KHI || st == C_KLO);

  always_comb begin
    case (fidx)
      4'd0:    weight = 10'd256;
      4'd1:    weight = 10'd128;
      4'd2:    weight = 10'd64;
      4'd3:    weight = 10'd32;
      4'd4:    weight = 10'd32;
      4'd5:    weight = 10'd16;
      4'd6:    weight = 10'd8;
      4'd7:    weight = 10'd4;
      4'd8:    weight = 10'd2;
      default: weight = 10'd1;
    endcase
  end
  assign code_up   = {1'b0, code} + {1'b0, weight};
  assign code_down = {1'b0, code} - {1'b0, weight};

  // K division
  assign dcount  = $signed({1'b0, res_hi}) - $signed({1'b0, res});
  assign div_num = {hi - lo, 6'd0} + {6'd0, dcount[10:1]};

  tiavo_div #(.WN(16), .WD(10)) u_div (
    .clk(clk), .rst_n(rst_n), .start(div_start), .num(div_num), .den(dcount[9:0]),
    .busy(div_busy), .done(div_done), .quo(quo));

  assign div_start = wdone && (st == C_KLO) && (res != 10'd0) && (dcount > 11'sd0);

  // PPI fine step: drift in 1/16 edge a cycle, correction in codes
  assign drift      = $signed(ppi_edge - e1);
  // drift is -4..3: the product is a sum of shifted copies of K_ff
  assign corr_prod  = (drift[0] ? $signed({5'd0, kmeas})       : 21'sd0)
                    + (drift[1] ? $signed({4'd0, kmeas, 1'b0}) : 21'sd0)
                    - (drift[2] ? $signed({3'd0, kmeas, 2'b0}) : 21'sd0);
  assign corr       = 13'((corr_prod + 21'sd128) >>> 8);
  assign moved      = $signed({3'd0, best}) - corr;
  assign moved_code = (moved < 13'sd0) ? 10'd0 : (moved > 13'sd1023) ? 10'd1023 : moved[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= C_IDLE; busy <= 1'b0; done <= 1'b0; fail <= 1'b0; dead <= 1'b0;
      ppi_req <= 1'b0; band <= 3'd2; code <= 10'd512; best <= 10'd512; kmeas <= '0;
      counting <= 1'b0; timer <= '0; c0 <= '0; res_hi <= '0; lo <= '0; hi <= '0;
      bidx <= '0; fidx <= '0; n16_q <= 1'b0; ppi_second <= 1'b0; e1 <= '0;
    end else begin
      done <= 1'b0;

      // window timer: settle, then count
      if (busy && st != C_KDIV && st != C_PPI) begin
        if (timer != 9'd0)  timer <= timer - 9'd1;
        else if (!counting) begin
          c0 <= count; counting <= 1'b1;
          timer <= (st == C_BAND) ? 9'd63 : 9'd255;
        end
      end

      if (abort) begin
        st <= C_IDLE; busy <= 1'b0; ppi_req <= 1'b0; counting <= 1'b0;
      end else if (start) begin
        st <= C_BAND; busy <= 1'b1; fail <= 1'b0; dead <= 1'b0; ppi_req <= 1'b0;
        n16_q <= n16; band <= 3'b100; code <= 10'd256; bidx <= 2'd2;
        counting <= 1'b0; timer <= SETTLE;
      end else if (wdone && res == 10'd0) begin
        // a ring that does not run is not an unreachable target
        st <= C_IDLE; busy <= 1'b0; done <= 1'b1; dead <= 1'b1; counting <= 1'b0;
      end else if (wdone) begin
        counting <= 1'b0;
        timer    <= SETTLE;
        case (st)
          C_BAND: begin
            if (res >= t64) band[bidx] <= 1'b0;
            if (bidx == 2'd0) begin
              st <= C_FINE; fidx <= '0; code <= 10'd512;
            end else begin
              band[bidx - 2'd1] <= 1'b1;
              bidx <= bidx - 2'd1;
            end
          end
          C_FINE: begin
            if (res < t256) code <= code_up[10]   ? 10'd1023 : code_up[9:0];
            else            code <= code_down[10] ? 10'd0    : code_down[9:0];
            if (fidx == 4'd9) st <= C_LAST;
            else              fidx <= fidx + 4'd1;
          end
          C_LAST: begin
            if ((band == 3'd7 && code == 10'd1023 && res < t256) ||
                (band == 3'd0 && code == 10'd0 && res > t256)) begin
              st <= C_IDLE; busy <= 1'b0; done <= 1'b1; fail <= 1'b1;
            end else begin
              if (res >= t256 && code != 10'd0) begin
                best <= code - 10'd1;
                hi   <= (code > 10'd895) ? 10'd1023 : code + 10'd127;
                lo   <= (code < 10'd129) ? 10'd0 : code - 10'd129;
                code <= (code > 10'd895) ? 10'd1023 : code + 10'd127;
              end else begin
                best <= code;
                hi   <= (code > 10'd895) ? 10'd1023 : code + 10'd128;
                lo   <= (code < 10'd128) ? 10'd0 : code - 10'd128;
                code <= (code > 10'd895) ? 10'd1023 : code + 10'd128;
              end
              st <= C_KHI;
            end
          end
          C_KHI: begin
            res_hi <= res;
            code   <= lo;
            st     <= C_KLO;
          end
          C_KLO: begin
            code <= best;
            if (div_start) st <= C_KDIV;
            else begin
              kmeas <= '0; st <= C_PPI; ppi_req <= 1'b1; ppi_second <= 1'b0;
            end
          end
          default: ;
        endcase
      end else if (st == C_KDIV && div_done) begin
        kmeas <= quo;
        st <= C_PPI; ppi_req <= 1'b1; ppi_second <= 1'b0; timer <= SETTLE;
      end else if (st == C_PPI) begin
        if (timer != 9'd0) timer <= timer - 9'd1;
        else if (!ppi_second) begin
          e1 <= ppi_edge; ppi_second <= 1'b1; timer <= 9'd15;
        end else begin
          best <= moved_code;
          code <= moved_code;
          st <= C_IDLE; busy <= 1'b0; done <= 1'b1; ppi_req <= 1'b0;
        end
      end
    end
  end

  // the search code drives the DAC, and ends on the result, best
  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_div = div_busy;
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
