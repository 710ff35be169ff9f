// AMALF trim controller (sg13g2_stdcell, VDDD 1.2 V).
//
// On trim_start it trims EA1 then EA2 by successive approximation, MSB first: each trial bit is
// held CYCLES_PER_BIT cycles for the EA to settle, then kept if the synchronised comparator reads
// 0 and cleared if it reads 1. reg_dis_q (wells at VDD) is forced high from EA1's last decision
// to half the tail after cal2 falls; trim_done rises SETTLE_CYCLES cycles after cal2 falls (213
// cycles, 6.5 ms in all).
// code_load loads {d2, d1} from code_in at the first edge with smp high and no trim running.
// smp is the OR of az and trim_busy, so the clock may stop in hold; every other output is a
// register, and reset (asynchronous, low) gives codes 16, no cal, no trim and reg_dis_q high: an EA
// reset out of its trim may sit at a rail, so both wells stay at VDD through the hold that may
// follow and into the next sample phase, until a code load, a trim start or SETTLE_CYCLES / 2 + 1
// edges of sample.

`timescale 1ns / 1ps

module amalf_ctrl #(
    parameter int CYCLES_PER_BIT = 16,  // EA decision time a bit: 0.49 ms at 32.768 kHz
    parameter int SETTLE_CYCLES  = 40   // tail after EA2's trim: >= 33 (1 ms at 32.768 kHz)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       az,
    input  logic       reg_dis,
    input  logic       trim_start,
    input  logic       code_load,
    input  logic [9:0] code_in,
    input  logic       cmp1,
    input  logic       cmp2,
    output logic       smp,
    output logic       reg_dis_q,
    output logic       cal1,
    output logic       cal2,
    output logic [4:0] d1,
    output logic [4:0] d2,
    output logic       trim_done,
    output logic [9:0] code_out
);

  localparam int CMAX = (CYCLES_PER_BIT > SETTLE_CYCLES) ? CYCLES_PER_BIT : SETTLE_CYCLES;
  localparam int CW = $clog2(CMAX + 1);
  localparam logic [CW-1:0] BIT_END = CW'(CYCLES_PER_BIT);
  localparam logic [CW-1:0] TAIL_END = CW'(SETTLE_CYCLES - 1);
  localparam logic [CW-1:0] FORCE_END = CW'(SETTLE_CYCLES / 2);
  localparam logic [4:0] MID = 5'b10000;

  // one SAR decision: keep the trial bit if the comparator reads 0, clear it if it reads 1 (the
  // code is too high), then set the next trial bit unless this was the last
  function automatic logic [4:0] sar_next(input logic [4:0] code, input logic [4:0] trial,
                                          input logic cmp, input logic last);
    sar_next = (cmp ? (code & ~trial) : code) | (last ? 5'b0 : (trial >> 1));
  endfunction

  typedef enum logic [2:0] {
    S_IDLE,  // no trim: code load, reg_dis follows while az is high
    S_PRE,   // one cycle of smp before cal1
    S_SAR1,  // EA1 under trim (cal1 high)
    S_GAP,   // one cycle with neither cal high
    S_SAR2,  // EA2 under trim (cal2 high)
    S_LAST,  // cal2 high one more cycle with the final d2, wells already forced
    S_TAIL   // SETTLE_CYCLES of smp after cal2 falls
  } state_t;

  state_t state, state_nx;
  logic [CW-1:0] cnt, cnt_nx;  // cycles since the trial bit (SAR) or since cal2 fell (tail)
  logic [4:0] mask, mask_nx;  // one-hot trial bit
  logic trim_busy, busy_nx;
  logic cal1_nx, cal2_nx, done_nx, force_nx;
  logic [4:0] d1_nx, d2_nx;
  logic pend, pend_nx;  // a load waits for smp and the end of a trim
  logic [9:0] pend_code, pend_code_nx;
  logic ts_q, ld_q;  // trim_start, code_load at the previous edge
  logic cmp1_q, cmp2_q;  // comparator synchroniser
  logic rst_force;  // wells at VDD after a reset
  logic [CW-1:0] rst_cnt;  // sample-phase edges since the reset

  wire start = trim_start & ~ts_q;
  wire load = code_load & ~ld_q;
  wire [9:0] ld_code = load ? code_in : pend_code;  // newest requested code
  wire [4:0] ld_d1 = ld_code[4:0];
  wire [4:0] ld_d2 = ld_code[9:5];
  wire last_bit = mask[0];

  assign smp = az | trim_busy;
  assign code_out = {d2, d1};

  always_comb begin
    state_nx = state;
    cnt_nx = cnt;
    mask_nx = mask;
    busy_nx = trim_busy;
    cal1_nx = cal1;
    cal2_nx = cal2;
    done_nx = trim_done;
    d1_nx = d1;
    d2_nx = d2;
    pend_nx = pend | load;
    pend_code_nx = ld_code;

    case (state)
      S_IDLE: begin
        if (start) begin
          state_nx = S_PRE;
          busy_nx = 1'b1;
          done_nx = 1'b0;
          pend_nx = 1'b0;
        end else if (az && pend_nx) begin
          d1_nx = ld_d1;
          d2_nx = ld_d2;
          pend_nx = 1'b0;
        end
      end
      S_PRE: begin
        state_nx = S_SAR1;
        cal1_nx = 1'b1;
        d1_nx = MID;
        mask_nx = MID;
        cnt_nx = '0;
      end
      S_SAR1: begin
        if (cnt == BIT_END) begin
          cnt_nx = '0;
          d1_nx = sar_next(d1, mask, cmp1_q, last_bit);
          if (last_bit) begin
            cal1_nx = 1'b0;
            state_nx = S_GAP;
          end else begin
            mask_nx = mask >> 1;
          end
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end
      S_GAP: begin
        state_nx = S_SAR2;
        cal2_nx = 1'b1;
        d2_nx = MID;
        mask_nx = MID;
        cnt_nx = '0;
      end
      S_SAR2: begin
        if (cnt == BIT_END) begin
          cnt_nx = '0;
          d2_nx = sar_next(d2, mask, cmp2_q, last_bit);
          if (last_bit) begin
            state_nx = S_LAST;
          end else begin
            mask_nx = mask >> 1;
          end
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end
      S_LAST: begin
        state_nx = S_TAIL;
        cal2_nx = 1'b0;
        cnt_nx = '0;
      end
      S_TAIL: begin
        if (cnt == TAIL_END) begin
          state_nx = S_IDLE;
          busy_nx = 1'b0;
          done_nx = 1'b1;
          cnt_nx = '0;
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end
      default: begin
        state_nx = S_IDLE;
        busy_nx = 1'b0;
        cal1_nx = 1'b0;
        cal2_nx = 1'b0;
      end
    endcase

    // wells at VDD from the edge at which cal1 falls to half the tail: each EA leaves its trim
    // at a rail, and its well must not follow it there (R2) until it has settled as a follower
    force_nx = (state_nx == S_GAP) || (state_nx == S_SAR2) || (state_nx == S_LAST)
               || ((state_nx == S_TAIL) && (cnt_nx < FORCE_END));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      cnt <= '0;
      mask <= '0;
      trim_busy <= 1'b0;
      cal1 <= 1'b0;
      cal2 <= 1'b0;
      trim_done <= 1'b0;
      d1 <= MID;
      d2 <= MID;
      pend <= 1'b0;
      pend_code <= '0;
      ts_q <= 1'b0;
      ld_q <= 1'b0;
      cmp1_q <= 1'b0;
      cmp2_q <= 1'b0;
    end else begin
      state <= state_nx;
      cnt <= cnt_nx;
      mask <= mask_nx;
      trim_busy <= busy_nx;
      cal1 <= cal1_nx;
      cal2 <= cal2_nx;
      trim_done <= done_nx;
      d1 <= d1_nx;
      d2 <= d2_nx;
      pend <= pend_nx;
      pend_code <= pend_code_nx;
      ts_q <= trim_start;
      ld_q <= code_load;
      cmp1_q <= cmp1;
      cmp2_q <= cmp2;
    end
  end

  // after a reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_force <= 1'b1;
      rst_cnt <= '0;
    end else if (start || load) begin
      rst_force <= 1'b0;
    end else if (smp && rst_force) begin
      if (rst_cnt == FORCE_END) rst_force <= 1'b0;
      else rst_cnt <= rst_cnt + 1'b1;
    end
  end

  // reg_dis_q moves only at edges inside a sample phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_dis_q <= 1'b1;
    else if (smp) reg_dis_q <= reg_dis | force_nx | (rst_force & ~start & ~load);
  end

endmodule
