`timescale 1ns / 1ps
// Self-checking bench of kbq_tune, run by Icarus (iverilog -g2012).
//
// A behavioural oscillator stands for the biquad in calibration, kbq_dac and kbq_comp. Its
// bandpass f0 follows the model's equation w0 = b sqrt(gm1 gm2 / (C1 C2)), with gm1 and gm2
// scaling with the DAC current I = 12 + L/4 LSB (loop code L, or 12 + the pins' code when
// loop_select is low): f0 = f0(pin code 8) (I / I8)^alpha. f0 at pin code 8 and alpha come
// from f0 at pin codes 0 and 15 in the trim record of tt and the seven crossings; mismatch
// moves f0 by a factor with a sigma of 5 %, and every DAC source has its own error. The
// oscillation runs at 0.97817 of the bandpass f0 (the design ratio), and cmp stops while osc
// or en is low.
//
// Checks: the chosen code's f0 lies within half the local step plus one count of the f0 that
// the target count stands for; done rises once a calibration; a calibration with auto low
// searches the loop's code; each abort keeps the previous code with done and osc low; a
// second cal is ignored; no output is x or z after reset. Prints planned, one line per case,
// then cases, failures and unknown_outputs.
module kbq_tune_tb;

  localparam real TCLK_NS = 1.0e9 / 32768.0;
  localparam real WINDOW_S = 4.0 / 32768.0;
  localparam real RATIO = 0.97817;        // oscillation over bandpass f0, the design ratio
  localparam real STEP_NS = 5.0;          // time step of the oscillator's phase
  localparam int  RANDOM_CASES = 64;
  localparam int  ABORT_KINDS = 10;
  localparam int  PLANNED = 1 + RANDOM_CASES + 4 + 2 + 3 * ABORT_KINDS;

  // DUT
  logic clk = 1'b0, rst_n = 1'b1, cal = 1'b0, auto = 1'b1, en = 1'b1, cmp = 1'b0;
  wire  done, osc, loop_select;
  wire  [6:0] loop;
  kbq_tune dut (.clk, .rst_n, .cal, .auto, .en, .cmp, .done, .osc, .loop_select, .loop);

  always #(TCLK_NS / 2.0) clk = ~clk;

  // PART UNDER CALIBRATION
  real f08 = 1.0e6;     // bandpass f0 at pin code 8, Hz
  real alpha = 1.0;     // f0 against DAC current
  real base = 12.0;     // base current, LSB
  real weight[0:6];     // loop bits, LSB: loop2 to loop5 are the pins' code0 to code3
  logic [3:0] pins = 4'd8;
  real f_scale = 1.0;   // 1, or low enough for the slow case
  logic dead = 1'b0;    // oscillator stopped
  logic changed = 1'b1; // part changed: the oscillator recomputes its frequency

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real current(input logic [6:0] l, input logic sel, input logic [3:0] p);
    real i;
    i = base;
    for (int k = 0; k < 7; k++)
      if (sel ? l[k] : (k >= 2 && k <= 5 && p[k - 2])) i += weight[k];
    return i;
  endfunction

  function automatic real f0_hz(input logic [6:0] l, input logic sel, input logic [3:0] p);
    return f08 * ((current(l, sel, p) / current(7'd0, 1'b0, 4'd8)) ** alpha);
  endfunction

  function automatic real f0_loop(input int l);
    return f0_hz(l[6:0], 1'b1, 4'd0);
  endfunction

  // OSCILLATOR
  real  start_us = 3.0;  // start-up after osc or en rises
  real  ph = 0.0;        // phase in cycles
  real  dph;             // phase per step
  logic [6:0] f_loop;
  logic f_sel;
  always begin
    wait (osc === 1'b1 && en === 1'b1 && !dead);
    #(start_us * 1.0e3);
    changed = 1'b1;
    while (osc === 1'b1 && en === 1'b1 && !dead) begin
      #(STEP_NS);
      if (changed || loop !== f_loop || loop_select !== f_sel) begin
        f_loop = loop;
        f_sel = loop_select;
        changed = 1'b0;
        dph = f_scale * RATIO * f0_hz(loop, loop_select, pins) * STEP_NS * 1.0e-9;
      end
      ph = ph + dph;
      if (ph >= 0.5) begin
        ph = ph - 0.5;
        cmp = ~cmp;
      end
    end
  end

  // MONITORS
  int failures = 0, unknown_outputs = 0, cases = 0, done_rises = 0, select_errors = 0;
  string case_name;
  logic case_failed;
  real worst_margin = 1.0e9;      // smallest allowance minus error, counts
  real worst_err_target = 0.0;    // largest f0 error against the target count's f0, %
  real worst_err_mhz = 0.0;       // largest f0 error against 1.000 MHz, %
  real cal_time_max = 0.0;        // longest time from osc rising to done, us
  realtime t_osc = 0;

  always @(posedge done) done_rises++;
  always @(posedge osc) t_osc = $realtime;
  // loop_select is auto, or high while calibrating
  always @(loop_select or osc or auto)
    #1 if (rst_n === 1'b1 && loop_select !== (auto | osc)) select_errors++;

  task automatic fail(input string what);
    $display("  fail: %s: %s", case_name, what);
    case_failed = 1'b1;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 1'b0;
    select_errors = 0;
  endtask

  task automatic end_case();
    if (select_errors != 0)
      fail($sformatf("loop_select differed from auto or osc %0d times", select_errors));
    cases++;
    if (case_failed) failures++;
    $display("case %0d %s: %s", cases, case_name, case_failed ? "FAILED" : "passed");
  endtask

  // Crossings of the trim record: tt and the seven of the crossings record. f0 at pin code 8
  // is f0(0) (20/12)^alpha, with alpha = ln(f0(15)/f0(0)) / ln(27/12).
  function automatic real code0_khz(input int n);
    case (n)
      0: return 600.0;    // tt
      1: return 700.7;    // ss_cold_vdd_high
      2: return 624.3;    // ss_hot
      3: return 533.7;    // ff_hot_vdd_low
      4: return 842.5;    // ss_rc_low_cold
      5: return 827.1;    // ss_rc_low_hot
      6: return 459.2;    // ff_rc_high_cold
      default: return 452.0;  // ff_rc_high_hot
    endcase
  endfunction

  function automatic real code15_khz(input int n);
    case (n)
      0: return 1351.0;
      1: return 1552.1;
      2: return 1374.5;
      3: return 1195.6;
      4: return 1870.0;
      5: return 1796.2;
      6: return 1050.7;
      default: return 1018.6;
    endcase
  endfunction

  integer seed = 20261225;

  function automatic real gauss(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // A part drawn at a crossing, with mismatch and DAC errors.
  task automatic draw_part(input int crossing);
    alpha = $ln(code15_khz(crossing) / code0_khz(crossing)) / $ln(27.0 / 12.0);
    base = 12.0 * (1.0 + gauss(0.005));
    weight[0] = 0.25 * (1.0 + gauss(0.02));
    weight[1] = 0.5 * (1.0 + gauss(0.015));
    for (int k = 2; k < 7; k++) weight[k] = (2.0 ** (k - 2)) * (1.0 + gauss(0.01));
    f08 = code0_khz(crossing) * 1.0e3 * ((20.0 / 12.0) ** alpha) * (1.0 + gauss(0.05));
    pins = $dist_uniform(seed, 0, 15);
    f_scale = 1.0;
    dead = 1'b0;
    ph = $dist_uniform(seed, 0, 999) / 2000.0;
    start_us = $dist_uniform(seed, 10, 100) / 10.0;
    changed = 1'b1;
  endtask

  task automatic ideal_part(input real f0_at_8);
    alpha = 1.0;
    base = 12.0;
    weight[0] = 0.25;
    weight[1] = 0.5;
    for (int k = 2; k < 7; k++) weight[k] = 2.0 ** (k - 2);
    f08 = f0_at_8;
    pins = 4'd8;
    f_scale = 1.0;
    dead = 1'b0;
    ph = 0.0;
    start_us = 3.0;
    changed = 1'b1;
  endtask

  // cal high for two clk periods, rising between clk edges
  task automatic pulse_cal();
    @(negedge clk);
    #(TCLK_NS / 4.0) cal = 1'b1;
    @(negedge clk);
    @(negedge clk);
    cal = 1'b0;
  endtask

  // The code against the f0 that the target count stands for at this ratio.
  task automatic check_code();
    real target, count_hz, f, step, err, allowance;
    int c;
    c = loop;
    count_hz = 1.0 / (WINDOW_S * RATIO);     // one count, in bandpass f0
    target = real'(dut.TARGET) * count_hz;
    f = f0_loop(c);
    step = 0.0;
    if (c > 0) step = absr(f - f0_loop(c - 1));
    if (c < 127 && absr(f0_loop(c + 1) - f) > step) step = absr(f0_loop(c + 1) - f);
    err = absr(f - target);
    allowance = step / 2.0 + count_hz;
    if (target < f0_loop(0) && target < f0_loop(1)) begin
      if (c != 0) fail($sformatf("target below the range, code %0d", c));
    end else if (target > f0_loop(127) && target > f0_loop(126)) begin
      if (c != 127) fail($sformatf("target above the range, code %0d", c));
    end else begin
      if (err > allowance)
        fail($sformatf("code %0d: f0 %.2f kHz, %.2f kHz from %.2f kHz, allowed %.2f kHz",
                       c, f / 1e3, err / 1e3, target / 1e3, allowance / 1e3));
      if ((allowance - err) / count_hz < worst_margin) worst_margin = (allowance - err) / count_hz;
      if (100.0 * err / target > worst_err_target) worst_err_target = 100.0 * err / target;
      if (100.0 * absr(f - 1.0e6) / 1.0e6 > worst_err_mhz)
        worst_err_mhz = 100.0 * absr(f - 1.0e6) / 1.0e6;
    end
    $display("  code %0d: f0 %.2f kHz, target %.2f kHz, step %.2f kHz; f0 at pin code 8 %.1f kHz",
             c, f / 1e3, target / 1e3, step / 1e3, f08 / 1e3);
  endtask

  // A calibration that must succeed: done rises once, osc low after it, the code checked.
  task automatic calibrate(input logic second_cal);
    int rises;
    logic seen;
    rises = done_rises;
    pulse_cal();
    if (second_cal) #(20 * TCLK_NS) pulse_cal();   // in the middle of the search
    seen = 1'b0;
    fork
      begin
        @(posedge done);
        seen = 1'b1;
      end
      #(70 * TCLK_NS);
    join_any
    disable fork;
    if (!seen) begin
      fail("done did not rise");
      return;
    end
    if (($realtime - t_osc) / 1e3 > cal_time_max) cal_time_max = ($realtime - t_osc) / 1e3;
    // a search restarted by the second cal would end 20 periods later
    if ($realtime - t_osc > 43.5 * TCLK_NS)
      fail($sformatf("osc high for %.1f us", ($realtime - t_osc) / 1e3));
    #(4 * TCLK_NS);
    if (done_rises - rises != 1) fail($sformatf("done rose %0d times", done_rises - rises));
    if (done !== 1'b1) fail("done fell again");
    if (osc !== 1'b0) fail("osc high after done");
    check_code();
  endtask

  // After an abort: the code from before it, done and osc low, no done on the way.
  task automatic expect_abort(input logic [6:0] previous, input int rises, input real periods);
    #(periods * TCLK_NS);
    if (done_rises != rises) fail("done rose during an aborted calibration");
    if (done !== 1'b0) fail("done high after the abort");
    if (osc !== 1'b0) fail("osc high after the abort");
    if (loop !== previous)
      fail($sformatf("loop code %0d after the abort, %0d before", loop, previous));
    $display("  loop code %0d kept", loop);
  endtask

  function automatic string abort_name(input int kind);
    case (kind)
      0: return "en low at cal";
      1: return "en falls in a window and stays low";
      2: return "en low for 1 us inside a window";
      3: return "cmp stops early in a window";
      4: return "cmp stops late in a window";
      5: return "cmp stops between windows";
      6: return "oscillation below 0.5 MHz";
      7: return "rst_n during a calibration";
      8: return "cmp pauses over the end of a window";
      default: return "cmp stops late in the last window";
    endcase
  endfunction

  // A calibration, then one that is aborted, then a fresh one.
  task automatic abort_case(input int kind);
    logic [6:0] previous;
    int rises;
    begin_case({abort_name(kind), ", calibration before"});
    draw_part((kind + 1) % 8);
    calibrate(1'b0);
    previous = loop;
    end_case();

    begin_case({abort_name(kind), ", abort"});
    // another part, so that a search run to its end would give another code
    draw_part((kind + 3) % 8);
    f08 = f08 * 1.15;
    rises = done_rises;
    case (kind)
      0: begin
        en = 1'b0;
        #(3 * TCLK_NS) pulse_cal();
        expect_abort(previous, rises, 60);
        en = 1'b1;
      end
      1: begin
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 3 + 2.3) * TCLK_NS) en = 1'b0;
        #(10 * TCLK_NS) en = 1'b1;
        expect_abort(previous, rises, 50);
      end
      2: begin
        // between two clk edges inside the third window: about one count lost
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 2 + 2.4) * TCLK_NS) en = 1'b0;
        #(1000) en = 1'b1;
        expect_abort(previous, rises, 50);
      end
      3: begin
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 2 + 1.5) * TCLK_NS) dead = 1'b1;
        expect_abort(previous, rises, 50);
      end
      4: begin
        // above the floor: only the window that does not close shows it
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 2 + 4.6) * TCLK_NS) dead = 1'b1;
        expect_abort(previous, rises, 50);
      end
      5: begin
        // the count of the window before stays, and the next window never opens
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 2 + 0.5) * TCLK_NS) dead = 1'b1;
        expect_abort(previous, rises, 50);
      end
      6: begin
        // 0.45 MHz at the top code
        f_scale = 0.45e6 / (RATIO * f0_loop(127));
        pulse_cal();
        expect_abort(previous, rises, 60);
      end
      8: begin
        // the count is sampled while the window is still open in the cmp domain, and the
        // window closes before the next one opens
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 2 + 4.6) * TCLK_NS) dead = 1'b1;
        #(1.2 * TCLK_NS) dead = 1'b0;
        expect_abort(previous, rises, 50);
      end
      9: begin
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 6 + 4.6) * TCLK_NS) dead = 1'b1;
        expect_abort(previous, rises, 20);
      end
      default: begin
        // rst_n returns the loop code to its reset value, pin code 8
        pulse_cal();
        wait (osc === 1'b1);
        #((6 * 3 + 2.7) * TCLK_NS) rst_n = 1'b0;
        #(2 * TCLK_NS) rst_n = 1'b1;
        expect_abort(7'd32, rises, 50);
      end
    endcase
    end_case();

    begin_case({abort_name(kind), ", calibration after"});
    draw_part((kind + 5) % 8);
    calibrate(1'b0);
    end_case();
  endtask

  // RESET TEST
  task automatic check_known(input string when);
    // each on its own: Icarus 13 gives $isunknown of a concatenation as 1
    if ($isunknown(done) || $isunknown(osc) || $isunknown(loop_select) || $isunknown(loop)) begin
      unknown_outputs++;
      fail($sformatf("x or z on an output %s: done %b osc %b loop_select %b loop %b",
                     when, done, osc, loop_select, loop));
    end
  endtask

  task automatic reset_test();
    begin_case("reset");
    #(100) rst_n = 1'b0;
    #(1) check_known("1 ns into reset");
    #(3 * TCLK_NS) check_known("in reset");
    if (loop !== 7'd32 || done !== 1'b0 || osc !== 1'b0 || loop_select !== auto)
      fail("values in reset");
    rst_n = 1'b1;
    for (int k = 0; k < 8; k++) #(TCLK_NS / 2.0) check_known("after reset");
    if (loop !== 7'd32 || done !== 1'b0 || osc !== 1'b0) fail("values after reset");
    // with auto low
    auto = 1'b0;
    #(1) check_known("after reset, auto low");
    // a cal held high through a reset starts nothing
    cal = 1'b1;
    rst_n = 1'b0;
    #(2 * TCLK_NS) check_known("in a reset with cal high");
    rst_n = 1'b1;
    #(8 * TCLK_NS) check_known("after a reset with cal high");
    if (osc !== 1'b0) fail("a cal held through reset started a calibration");
    cal = 1'b0;
    auto = 1'b1;
    #(2 * TCLK_NS);
    end_case();
  endtask

  initial begin
    $display("planned = %0d", PLANNED);
    reset_test();

    // PARTS OVER THE CROSSINGS AND MISMATCH, auto high or low
    for (int n = 0; n < RANDOM_CASES; n++) begin
      draw_part(n % 8);
      auto = $dist_uniform(seed, 0, 1);
      begin_case($sformatf("part %0d, crossing %0d, auto %0d, pins %0d", n, n % 8, auto, pins));
      calibrate(1'b0);
      end_case();
    end
    auto = 1'b1;

    // A NON-MONOTONIC STEP: loop6 3 % low, so that code 64 runs below code 63, with the
    // target at that step
    begin_case("non-monotonic step from code 63 to 64");
    ideal_part(1.0e6);
    weight[6] = 16.0 * 0.97;
    f08 = (real'(dut.TARGET) / (WINDOW_S * RATIO)) * 20.0 / (12.0 + 15.7);
    calibrate(1'b0);
    $display("  f0 at codes 62 to 65: %.2f %.2f %.2f %.2f kHz", f0_loop(62) / 1e3,
             f0_loop(63) / 1e3, f0_loop(64) / 1e3, f0_loop(65) / 1e3);
    end_case();

    // THE RANGE ENDS: the target between codes 0 and 1, and above code 127
    begin_case("target between codes 0 and 1");
    ideal_part((real'(dut.TARGET) / (WINDOW_S * RATIO)) * 20.0 / 12.2);
    calibrate(1'b0);
    end_case();
    begin_case("target above the top code");
    ideal_part(0.4e6);
    calibrate(1'b0);
    end_case();

    // AUTO LOW, the pins at code 4: a search on the pins' code would end at the top code
    begin_case("auto low, pins at code 4");
    draw_part(0);
    auto = 1'b0;
    pins = 4'd4;
    calibrate(1'b0);
    if (loop_select !== 1'b0) fail("loop_select high after the calibration with auto low");
    end_case();
    auto = 1'b1;

    // A SECOND CAL DURING A CALIBRATION
    begin_case("second cal ignored, auto high");
    draw_part(4);
    calibrate(1'b1);
    end_case();
    begin_case("second cal ignored, auto low");
    draw_part(6);
    auto = 1'b0;
    calibrate(1'b1);
    end_case();
    auto = 1'b1;

    // ABORTS
    for (int kind = 0; kind < ABORT_KINDS; kind++) abort_case(kind);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("margin_counts = %.3f", worst_margin);
    $display("error_pct = %.3f", worst_err_target);
    $display("error_1mhz_pct = %.3f", worst_err_mhz);
    $display("cal_time_us = %.1f", cal_time_max);
    $display("end of bench");
    $finish;
  end

  // a hung bench never prints its figures
  initial begin
    #(1.0e9);
    $display("watchdog: the bench ran past 1 s of simulated time");
    $fatal(1);
  end

endmodule
