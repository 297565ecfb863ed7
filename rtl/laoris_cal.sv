// laoris_cal: the calibration SAR of Laoris.
//
// Reset (design review R19, R23). rst_n reaches only a two-flop synchroniser: it clears both flops
// at once (asynchronous assert), and its release comes out of them two clock edges later
// (synchronous release) as srst_n. The SAR's own flops take srst_n as a synchronous reset, so all
// of them leave reset on the same edge. Edge 0 is the first rising clock edge after rst_n rises:
// the synchroniser passes the release on edges 0 and 1, and the SAR starts on edge 2. While
// srst_n is low, and therefore at once when rst_n falls, while it is low, and after it rises until
// two clock edges have come, every output is its reset value: code = 32, cal_en = 0, int_rst = 0,
// chop = 0, done = 0, err = 0. The outputs are selected by that level, not left to edges alone, so
// the filter works untrimmed at code 32 with no clock, also when rst_n has been low since power-up
// and a simulator sees no edge of it. Each output is one gate after its flop; when srst_n rises the
// SAR has been held in reset for two edges, so its flops already hold the reset values and the
// select changes no output.
//
// The search. Edge 2 starts WAIT: 32 cycles with cal_en = 1 and int_rst = 1 while bias, ladder and
// the replica's common mode settle on vcm. Then, for bit 5 down to bit 0, one 70-cycle trial:
//   RESET    4 cycles  int_rst = 1, the trial bit set on top of the bits decided so far
//   RAMP    64 cycles  int_rst = 0; chop = 0 for 32 cycles, 1 for the last 32
//   RESOLVE  2 cycles  the ramp is left alone (int_rst = 0, chop = 1), so nothing in the replica
//                      switches at the capture edge
// The first cmp synchroniser flop takes cmp on the 64th rising edge after the edge at which
// int_rst fell (design review R1: the window is exactly 64 clock periods); the second one holds
// it one more cycle, and the SAR acts on it at the end of RESOLVE. cmp = 1 (ramp above Vref: G
// too high) clears the trial bit. The search truncates; dac6's half unit, on while cal_en = 0,
// turns that into rounding (R2).
// After bit 0, FINISH: cal_en = 0, int_rst = 0, chop = 0, done = 1, code held; err = 1 when the
// search ended at code 0 or 63, the ends that a comparator stuck high or low gives.
// Edge 0 to done: 2 + 32 + 6 x 70 = 454 cycles (3.55 ms at 128 kHz); int_rst falls on edges
// 38 + 70 k (k = 0..5, bit 5 - k), chop rises on 70 + 70 k, cmp is taken on 102 + 70 k.
//
// Recalibration. recal passes a two-flop synchroniser and is compared with its level one cycle
// older: a rising edge of recal, held high for at least one clock period, is a request. In FINISH
// the third rising clock edge after recal rises lowers done and err and starts WAIT again with the
// code held; done rises 452 edges later (WAIT and six trials). A request while a search runs is
// answered by that search; recal held high asks once.
// Test override. ovr_en passes a two-flop synchroniser. From the third rising edge after ovr_en
// rises, and for as long as it stays high, the SAR is held in IDLE: code takes ovr_code on every
// edge, and cal_en, int_rst, chop, done and err are 0. ovr_code is meant to be steady while ovr_en
// is high (a change is taken on the next edge). From the third edge after ovr_en falls, the SAR
// runs a whole search as after a reset (done 452 edges after that edge). While srst_n is low the
// reset values win over both; ovr_en held high through a reset keeps cal_en low throughout (its
// synchroniser, like recal's, runs from rst_n's release, so the SAR sees it on its first edge).
//
// Unknown inputs. cmp, recal and ovr_en reach the state only through `if` (R13), so an unknown
// level there is read as 0 and never makes an output unknown; ovr_code reaches only the code
// register, and only while ovr_en is high.

`timescale 1ns / 1ps

module laoris_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       recal,
    input  logic       ovr_en,
    input  logic [5:0] ovr_code,
    output logic [5:0] code,
    output logic       cal_en,
    output logic       int_rst,
    output logic       chop,
    output logic       done,
    output logic       err
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    WAIT    = 3'd1,
    RESET   = 3'd2,
    RAMP    = 3'd3,
    RESOLVE = 3'd4,
    FINISH  = 3'd5
  } state_t;

  localparam logic [5:0] WAIT_LAST    = 6'd31;  // WAIT: 32 cycles
  localparam logic [5:0] RESET_LAST   = 6'd3;   // RESET: 4 cycles
  localparam logic [5:0] CHOP_AT      = 6'd31;  // chop rises 32 cycles into RAMP
  localparam logic [5:0] RAMP_LAST    = 6'd63;  // RAMP: 64 cycles, ends on the capture edge
  localparam logic [5:0] RESOLVE_LAST = 6'd1;   // RESOLVE: 2 cycles
  localparam logic [5:0] CODE_RESET   = 6'd32;  // the untrimmed code: mid-range

  // ---- synchronisers of the asynchronous inputs; rst_n clears them at once ------------------
  logic [1:0] rst_sync;  // reset: asynchronous assert, synchronous release (srst_n)
  logic [2:0] recal_s;   // recal: two synchroniser flops and the level one cycle older
  logic [1:0] ovr_s;     // ovr_en: two synchroniser flops
  logic       srst_n;    // the SAR's reset, low while rst_sync[1] is low

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync <= 2'b00;
      recal_s  <= 3'b000;
      ovr_s    <= 2'b00;
    end else begin
      rst_sync <= {rst_sync[0], 1'b1};
      recal_s  <= {recal_s[1:0], recal};
      ovr_s    <= {ovr_s[0], ovr_en};
    end
  end
  assign srst_n = rst_sync[1];

  // ---- the SAR ----------------------------------------------------------------------------
  state_t     state;
  logic [5:0] cnt;       // cycles spent in the state, less one
  logic [5:0] trial;     // one-hot: the bit on trial
  logic       sync1;     // cmp synchroniser: takes cmp on every edge, the capture edge counts
  logic       sync2;
  logic [5:0] code_q;
  logic       cal_en_q, int_rst_q, chop_q, done_q, err_q;

  // Written `if (srst_n) ... else reset`: a synchroniser output still unknown in simulation (rst_n
  // low from time 0 with no edge seen) resets the state at the first clock edges, as silicon does.
  always_ff @(posedge clk) begin
    if (srst_n) begin
      sync1   <= cmp;
      sync2   <= sync1;
      cnt     <= cnt + 6'd1;
      if (ovr_s[1]) begin  // test override: held in IDLE with the given code
        state     <= IDLE;
        cnt       <= 6'd0;
        code_q    <= ovr_code;
        cal_en_q  <= 1'b0;
        int_rst_q <= 1'b0;
        chop_q    <= 1'b0;
        done_q    <= 1'b0;
        err_q     <= 1'b0;
      end else begin
        case (state)
          IDLE: begin  // start WAIT
            state     <= WAIT;
            cnt       <= 6'd0;
            cal_en_q  <= 1'b1;
            int_rst_q <= 1'b1;
          end
          WAIT:
          if (cnt == WAIT_LAST) begin  // first trial: bit 5
            state  <= RESET;
            cnt    <= 6'd0;
            trial  <= 6'b100000;
            code_q <= 6'b100000;
          end
          RESET:
          if (cnt == RESET_LAST) begin  // int_rst falls on this edge
            state     <= RAMP;
            cnt       <= 6'd0;
            int_rst_q <= 1'b0;
          end
          RAMP: begin
            if (cnt == CHOP_AT) chop_q <= 1'b1;
            if (cnt == RAMP_LAST) begin  // the 64th edge since int_rst fell: sync1 takes cmp now
              state <= RESOLVE;
              cnt   <= 6'd0;
            end
          end
          RESOLVE:
          if (cnt == RESOLVE_LAST) begin  // sync2 holds cmp of the capture edge
            cnt    <= 6'd0;
            chop_q <= 1'b0;
            trial  <= trial >> 1;
            if (sync2) begin  // ramp above Vref: clear the trial bit
              code_q <= (code_q & ~trial) | (trial >> 1);
              err_q  <= trial[0] && ((code_q & ~trial) == 6'd0 || (code_q & ~trial) == 6'd63);
            end else begin
              code_q <= code_q | (trial >> 1);
              err_q  <= trial[0] && (code_q == 6'd0 || code_q == 6'd63);
            end
            if (trial[0]) begin
              state    <= FINISH;
              cal_en_q <= 1'b0;
              done_q   <= 1'b1;
            end else begin
              state     <= RESET;
              int_rst_q <= 1'b1;
            end
          end
          FINISH: begin  // hold until a reset or a recalibration request
            cnt <= cnt;
            if (recal_s[1] && !recal_s[2]) begin  // start WAIT again, code held
              state     <= WAIT;
              cnt       <= 6'd0;
              cal_en_q  <= 1'b1;
              int_rst_q <= 1'b1;
              done_q    <= 1'b0;
              err_q     <= 1'b0;
            end
          end
          default: state <= IDLE;  // unused encodings: start over
        endcase
      end
    end else begin
      state     <= IDLE;
      cnt       <= 6'd0;
      trial     <= 6'b100000;
      sync1     <= 1'b0;
      sync2     <= 1'b0;
      code_q    <= CODE_RESET;
      cal_en_q  <= 1'b0;
      int_rst_q <= 1'b0;
      chop_q    <= 1'b0;
      done_q    <= 1'b0;
      err_q     <= 1'b0;
    end
  end

  // ---- outputs: the reset values while srst_n is low (see the header) ------------------------
  always_comb begin
    if (srst_n) begin
      code    = code_q;
      cal_en  = cal_en_q;
      int_rst = int_rst_q;
      chop    = chop_q;
      done    = done_q;
      err     = err_q;
    end else begin
      code    = CODE_RESET;
      cal_en  = 1'b0;
      int_rst = 1'b0;
      chop    = 1'b0;
      done    = 1'b0;
      err     = 1'b0;
    end
  end

endmodule
