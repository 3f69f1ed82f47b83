`timescale 1ns / 1ps
// kbq_tune: the tuning logic of karbiquad, for sky130_fd_sc_hd on the always-on supply vccd.
//
// A rising edge of cal (with en high) turns the biquad into an oscillator (osc), and a
// successive-approximation search sets the loop code from its top bit down. Each trial code
// settles for one clk period (30.5 us, at least the 20 us that the oscillator needs), then the
// comparator's cycles (cmp) are counted over a window of four clk periods (122.07 us), and the
// count is handed back to clk half a period after the window has closed:
//
//   edge  0  trial code out, osc high     edge 5    window closes
//   edge  1  window opens                 edge 5.5  count sampled on the falling clk edge
//                                         edge 6    decision; the next trial code is edge 0
//
// The window's close comes back through two flops (edges 5.5 and 6) and is checked at the
// next edge 1, before the next window opens, or at edge 7 after the last window. Six clk
// periods a window, seven windows and the last check take 43 periods, 1.31 ms. The search
// ends on two adjacent codes that straddle the target, both measured (the last trial kept
// and the last rejected), and keeps the one whose count lies nearer the target, so no eighth
// window is needed.
//
// A calibration is abandoned when en has been low at any time since it started (an abort flag
// with asynchronous set, so that a pulse shorter than a clk period is seen), when a window
// does not open or does not close in the cmp domain (cmp stopped), when a count lies below
// the floor (oscillation below 0.5 MHz), or on rst_n. An abort leaves done and osc low and
// gives the loop code that was valid before; rst_n returns the loop code to its reset value.
// A cal that rises during a calibration is ignored.
module kbq_tune #(
    // Target count: four clk periods (122.07 us) times the oscillation frequency that belongs
    // to a bandpass f0 of 1.000 MHz. The oscillation runs below the bandpass f0: the design
    // ratio of oscillation to AC f0, 0.97817 (benches/core.spice, measured by the osc bench at
    // tt), gives 0.97817 x 122.07 = 119.4, so the target is 119 counts, not 122.
    parameter int unsigned TARGET = 119,
    // Floor: a window below 61 counts (0.5 MHz) aborts the calibration.
    parameter int unsigned FLOOR = 61
) (
    input  logic       clk,          // reference clock, 32.768 kHz
    input  logic       rst_n,        // asynchronous reset, active low
    input  logic       cal,          // a rising edge starts a calibration
    input  logic       auto,         // 1: kbq_dac takes the loop code
    input  logic       en,           // the filter's enable pin
    input  logic       cmp,          // comparator, one rising edge per oscillation cycle
    output logic       done,         // calibration finished, loop code valid
    output logic       osc,          // turns the biquad into an oscillator
    output logic       loop_select,  // mux select of kbq_dac: auto or calibrating
    output logic [6:0] loop          // loop code L, 12 + L/4 LSB in kbq_dac
);

  // Pin code 8 (20 LSB) is 12 + L/4 with L = 32.
  localparam logic [6:0] RESET_CODE = 7'd32;
  localparam logic [8:0] TARGET_COUNT = 9'(TARGET);
  localparam logic [8:0] FLOOR_COUNT = 9'(FLOOR);
  // Code 0 is never measured when every trial was too fast. Its count is then taken as 48/49
  // of code 1's (12 against 12.25 LSB), and code 1 is the nearer one while its count is at
  // most 2 TARGET 49/97.
  localparam logic [8:0] LOW_END_COUNT = 9'((2 * TARGET * 49) / 97);

  // RESET
  // Asserted at once, released on a clk edge.
  logic rst_s1, rst_cn;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_cn, rst_s1} <= 2'b00;
    else        {rst_cn, rst_s1} <= {rst_s1, 1'b1};

  // CLK DOMAIN STATE
  logic       busy;          // calibrating; drives osc
  logic       done_q;
  logic       win;           // counting window, four clk periods
  logic [2:0] phase;         // clk period within a window's six; 6 after the last window
  logic [2:0] bit_n;         // the loop bit under trial
  logic [6:0] loop_q;        // the loop code out, the trial code while calibrating
  logic [6:0] code_q;        // the last valid loop code, kept through an abort
  logic [8:0] count_lo;      // count of the last trial kept (below the target)
  logic [8:0] count_hi;      // count of the last trial rejected (at or above it)
  logic       have_lo, have_hi;

  // CMP DOMAIN: window synchroniser and 9-bit counter
  // Reset straight from rst_n: at its release the window is low and every flop here holds its
  // value, so the release needs no synchroniser, and cmp need not run during reset.
  logic       win_c1, win_c2;
  logic [8:0] count;
  always_ff @(posedge cmp or negedge rst_n)
    if (!rst_n) begin
      win_c1 <= 1'b0;
      win_c2 <= 1'b0;
      count  <= '0;
    end else begin
      win_c1 <= win;
      win_c2 <= win_c1;
      if (win_c1 && !win_c2)            // the window opens at the next edge
        count <= '0;
      else if (win_c2 && count != 9'h1ff)
        count <= count + 9'd1;          // saturates rather than wraps
    end

  // HAND-BACK
  // win_c2 returns through two flops, the first on the falling clk edge. The count is sampled
  // on the falling edge half a period after the window closed, when it no longer moves (the
  // window closes in the cmp domain within three cmp cycles, 6 us at the 0.5 MHz floor).
  logic       ack1, ack2;
  logic [8:0] count_s;
  always_ff @(negedge clk or negedge rst_cn)
    if (!rst_cn) begin
      ack1    <= 1'b0;
      count_s <= '0;
    end else begin
      ack1 <= win_c2;
      if (busy && phase == 3'd5)
        count_s <= count;
    end
  always_ff @(posedge clk or negedge rst_cn)
    if (!rst_cn) ack2 <= 1'b0;
    else         ack2 <= ack1;

  // CAL: synchroniser and rising-edge detector, reset high so that a cal held high through
  // reset starts nothing.
  logic [2:0] cal_s;
  always_ff @(posedge clk or negedge rst_cn)
    if (!rst_cn) cal_s <= 3'b111;
    else         cal_s <= {cal_s[1:0], cal};
  wire start = cal_s[1] && !cal_s[2] && !busy;

  // EN ABORT FLAG
  // Set asynchronously while en (or rst_n) is low, cleared by the start of a calibration, and
  // synchronised into clk. The synchroniser is cleared with the flag, so that a flag left from
  // before the start does not abort; en still low at the start sets the flag again at once.
  logic en_lost;
  logic [1:0] en_lost_s;
  wire en_lost_set = !(en && rst_n);
  always_ff @(posedge clk or posedge en_lost_set)
    if (en_lost_set) en_lost <= 1'b1;
    else if (start)  en_lost <= 1'b0;
  always_ff @(posedge clk or negedge rst_cn)
    if (!rst_cn)    en_lost_s <= 2'b11;
    else if (start) en_lost_s <= 2'b00;
    else            en_lost_s <= {en_lost_s[0], en_lost};

  // SEARCH
  wire [6:0] bit_mask = 7'd1 << bit_n;
  wire       keep     = count_s < TARGET_COUNT;   // too slow: the bit stays
  wire [6:0] decided  = keep ? loop_q : (loop_q & ~bit_mask);
  wire [8:0] lo_n     = keep ? count_s : count_lo;
  wire [8:0] hi_n     = keep ? count_hi : count_s;
  wire       have_lo_n = have_lo || keep;
  wire       have_hi_n = have_hi || !keep;
  // After the last bit, decided is the last trial kept and decided + 1 the last rejected.
  logic [6:0] chosen;
  always_comb
    if (!have_hi_n)                        // every trial too slow: the top code
      chosen = decided;
    else if (!have_lo_n)                   // every trial too fast: code 0 or 1
      chosen = (hi_n <= LOW_END_COUNT) ? 7'd1 : 7'd0;
    else if (hi_n - TARGET_COUNT < TARGET_COUNT - lo_n)
      chosen = decided + 7'd1;
    else
      chosen = decided;

  // ack2 at edge 5 is win_c2 at edge 3.5; at the edge after the decision it is win_c2 at
  // edge 5.5, half a period after the window closed. A decision taken on a window that had not
  // closed in the cmp domain (its count may have moved while it was sampled) is undone there
  // by the abort, before the next window opens or done rises.
  wire window_failed = (phase == 3'd4 && !ack2)                         // did not open
                    || (phase == 3'd0 && bit_n != 3'd6 && ack2)         // did not close
                    || (phase == 3'd6 && ack2)                          // the last did not close
                    || (phase == 3'd5 && count_s < FLOOR_COUNT);
  wire abort = busy && (en_lost_s[1] || window_failed);

  always_ff @(posedge clk or negedge rst_cn)
    if (!rst_cn) begin
      busy     <= 1'b0;
      done_q   <= 1'b0;
      win      <= 1'b0;
      phase    <= '0;
      bit_n    <= '0;
      loop_q   <= RESET_CODE;
      code_q   <= RESET_CODE;
      count_lo <= '0;
      count_hi <= '0;
      have_lo  <= 1'b0;
      have_hi  <= 1'b0;
    end else if (start) begin
      busy    <= 1'b1;
      done_q  <= 1'b0;
      win     <= 1'b0;
      phase   <= '0;
      bit_n   <= 3'd6;
      loop_q  <= 7'b100_0000;
      have_lo <= 1'b0;
      have_hi <= 1'b0;
    end else if (abort) begin
      busy   <= 1'b0;
      done_q <= 1'b0;
      win    <= 1'b0;
      loop_q <= code_q;
    end else if (busy) begin
      case (phase)
        3'd0: begin win <= 1'b1; phase <= 3'd1; end
        3'd4: begin win <= 1'b0; phase <= 3'd5; end
        3'd5: begin
          count_lo <= lo_n;
          count_hi <= hi_n;
          have_lo  <= have_lo_n;
          have_hi  <= have_hi_n;
          if (bit_n != 3'd0) begin
            phase  <= '0;
            bit_n  <= bit_n - 3'd1;
            loop_q <= decided | (bit_mask >> 1);
          end else begin
            loop_q <= chosen;
            phase  <= 3'd6;
          end
        end
        3'd6: begin
          busy   <= 1'b0;
          done_q <= 1'b1;
          code_q <= loop_q;
        end
        default: phase <= phase + 3'd1;
      endcase
    end

  assign done        = done_q;
  assign osc         = busy;
  assign loop        = loop_q;
  assign loop_select = auto || busy;

endmodule
