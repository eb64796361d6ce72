`timescale 1ns / 1ps

module tb_diptune_cal;

  localparam real K_TYPICAL   = 0.655;
  localparam real F_TARGET    = 38.0;
  localparam int  TARGET      = 211;
  localparam int  HOLD_CYCLES = 100;
  localparam real RINGDOWN_PER_COUNT = 2.375;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       comp_out = 1'b0;
  logic [9:0] target = 10'(TARGET);
  logic [5:0] code;
  logic       osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold;

  diptune_cal dut (.*);

  always #500 clk = ~clk;

  // behavioural oscillator, f0 = K (32 + code) in kHz
  typedef enum {RUN, SILENT, ONE_EDGE, STOP_AT, LATE_START, FIXED} osc_mode_t;

  osc_mode_t osc_mode = RUN;
  real       k_khz = K_TYPICAL;
  real       fixed_khz = 7.5;
  realtime   stop_time;
  int        edges;
  int        kicks;
  int        seed = 1;

  always @(posedge kick) kicks++;
  always @(negedge comp_en) comp_out = 1'b0;

  function automatic bit edge_allowed();
    case (osc_mode)
      SILENT:     return 1'b0;
      ONE_EDGE:   return edges < 1;
      STOP_AT:    return $realtime < stop_time;
      LATE_START: return kicks >= 2;
      default:    return 1'b1;
    endcase
  endfunction

  initial begin : oscillator
    real f_khz;
    forever begin
      comp_out = 1'b0;
      wait (osc_en === 1'b1);
      #($unsigned($random(seed)) % 1000);
      while (osc_en === 1'b1) begin
        f_khz = (osc_mode == FIXED) ? fixed_khz : k_khz * (32 + code);
        #(5.0e5 / f_khz);
        if (osc_en === 1'b1 && edge_allowed()) begin
          comp_out = ~comp_out;
          edges++;
        end
      end
    end
  end

  // event times
  realtime start_time, restore_time, done_time, fault_time, kick_rise;
  realtime kick_width;
  int      mode_errors;

  always @(negedge osc_en) restore_time = $realtime;
  always @(posedge cal_done) done_time = $realtime;
  always @(posedge cal_fault) fault_time = $realtime;
  always @(posedge kick) kick_rise = $realtime;
  always @(negedge kick) if (kick_width == 0) kick_width = $realtime - kick_rise;
  always @(negedge clk) if (rst_n && comp_en !== osc_en) mode_errors++;

  // clock cycles since the last release, and the cycles at which hold fell and osc_en rose
  int cycle, hold_fall, osc_rise, overlaps;

  always @(posedge clk) cycle = rst_n ? cycle + 1 : 0;

  always @(negedge clk) begin
    if (!rst_n) begin
      hold_fall = 0;
      osc_rise  = 0;
    end else begin
      if (hold === 1'b0 && hold_fall == 0) hold_fall = cycle;
      if (osc_en === 1'b1 && osc_rise == 0) osc_rise = cycle;
      if (hold !== 1'b0 && osc_en !== 1'b0) overlaps++;
    end
  end

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%-12s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  function automatic bit normal_mode(input logic [5:0] expected);
    return code === expected && osc_en === 1'b0 && kick === 1'b0 && comp_en === 1'b0;
  endfunction

  // one calibration, ends on cal_done, cal_fault or the cycle limit
  task automatic calibrate(input int limit);
    int cycles;
    restore_time = 0;
    done_time    = 0;
    fault_time   = 0;
    kick_width   = 0;
    kicks        = 0;
    edges        = 0;
    mode_errors  = 0;

    @(negedge clk);
    cal_en     = 1'b1;
    start_time = $realtime;
    repeat (10) @(negedge clk);
    cal_en = 1'b0;

    cycles = 10;
    while (cal_done !== 1'b1 && cal_fault !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    repeat (5) @(negedge clk);
  endtask

  function automatic int nearest_code(input real k);
    int n;
    n = $rtoi(F_TARGET / k - 32.0 + 0.5);
    if (n < 0) n = 0;
    if (n > 63) n = 63;
    return n;
  endfunction

  task automatic check_normal(input string name, input real k, input bit extra_ok, input string extra);
    int      nearest;
    real     latch_ms, done_us, wait_us;
    bit      ok;
    nearest  = nearest_code(k);
    latch_ms = (restore_time - start_time) / 1.0e6;
    done_us  = (done_time - restore_time) / 1.0e3;

    // the wait after the restore is 2.375 target counts, each term of which the logic rounds down
    wait_us  = RINGDOWN_PER_COUNT * target;
    ok = cal_done === 1'b1 && cal_fault === 1'b0 && cal_range === 1'b0 &&
         normal_mode(code) && int'(code) >= nearest - 1 && int'(code) <= nearest + 1 &&
         restore_time > start_time && latch_ms < 5.0 && done_us > wait_us - 2.0 && done_us <= wait_us &&
         kick_width == 4000.0 && mode_errors == 0 && extra_ok;
    report(name, ok, $sformatf("code %0d, nearest %0d, latch %.2f ms, done %.0f us after restore, kick %.0f us%s",
                               code, nearest, latch_ms, done_us, kick_width / 1.0e3, extra));
  endtask

  task automatic normal_case(input string name, input real k);
    osc_mode = RUN;
    k_khz    = k;
    target   = 10'(TARGET);
    calibrate(8000);
    check_normal(name, k, 1'b1, "");
  endtask

  // cal_en raised the given number of cycles after a release, while hold may still be high. The
  // start must wait for the cycle after hold falls, and the latch time counts from cal_en, so it
  // includes that wait
  task automatic held_start_case(input string name, input int delay);
    int expected;
    osc_mode = RUN;
    k_khz    = K_TYPICAL;
    target   = 10'(TARGET);
    @(negedge clk);
    #300 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #250 rst_n = 1'b1;
    repeat (delay - 1) @(negedge clk);
    calibrate(8000);

    // the synchroniser delays the start by three cycles
    expected = delay + 3 > HOLD_CYCLES + 1 ? delay + 3 : HOLD_CYCLES + 1;
    check_normal(name, K_TYPICAL, hold_fall == HOLD_CYCLES && osc_rise == expected,
                 $sformatf(", hold fell at cycle %0d, start at cycle %0d, expected %0d", hold_fall, osc_rise, expected));
  endtask

  task automatic fault_case(input string name, input int expected_kicks, input real min_ms, input real max_ms);
    real fault_ms;
    bit  ok;
    calibrate(8000);
    fault_ms = (fault_time - start_time) / 1.0e6;
    ok = cal_fault === 1'b1 && cal_done === 1'b0 && cal_range === 1'b0 &&
         normal_mode(6'd32) && kicks == expected_kicks && fault_time > start_time &&
         fault_ms >= min_ms && fault_ms <= max_ms && mode_errors == 0;
    report(name, ok, $sformatf("fault %0b, code %0d, kicks %0d, edges %0d, fault at %.3f ms",
                               cal_fault, code, kicks, edges, fault_ms));
  endtask

  task automatic range_case(input string name, input real f_khz, input logic [5:0] expected);
    bit ok;
    osc_mode = RUN;
    k_khz    = K_TYPICAL;
    target   = 10'($rtoi(8.0e3 / f_khz + 0.5));
    calibrate(8000);
    ok = cal_done === 1'b1 && cal_range === 1'b1 && cal_fault === 1'b0 &&
         normal_mode(expected) && mode_errors == 0;
    report(name, ok, $sformatf("target %0d, code %0d, range %0b", target, code, cal_range));
  endtask

  initial begin
    bit ok;

    // reset
    #2300;
    ok = normal_mode(6'd32) && cal_done === 1'b0 && cal_range === 1'b0 && cal_fault === 1'b0 && hold === 1'b1;
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    ok &= normal_mode(6'd32) && cal_done === 1'b0 && hold === 1'b1;
    while (hold_fall == 0 && cycle < 2 * HOLD_CYCLES) @(negedge clk);
    ok &= hold_fall == HOLD_CYCLES;
    report("reset", ok, $sformatf("code %0d, osc_en %b, kick %b, comp_en %b, status %b%b%b, hold fell at cycle %0d",
                                  code, osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold_fall));

    // corners, run back to back
    normal_case("typical", K_TYPICAL);
    normal_case("slow_cold", K_TYPICAL * 0.83);
    normal_case("fast_hot", K_TYPICAL * 1.23);

    // range
    range_case("above_63", 70.0, 6'd63);
    range_case("below_0", 18.0, 6'd0);
    target = 10'(TARGET);

    // oscillator failures
    osc_mode = SILENT;
    fault_case("no_edge", 2, 0.3, 0.4);
    osc_mode = ONE_EDGE;
    fault_case("one_edge", 2, 0.3, 0.4);
    osc_mode  = STOP_AT;
    k_khz     = K_TYPICAL;
    stop_time = $realtime + 1.2e6;
    fault_case("stop_mid", 2, 1.4, 1.6);
    osc_mode  = FIXED;
    target    = 10'd1000;
    fault_case("timeout", 1, 5.0, 5.01);
    target    = 10'(TARGET);

    // first watchdog firing recovers
    osc_mode = LATE_START;
    k_khz    = K_TYPICAL;
    calibrate(8000);
    ok = cal_done === 1'b1 && cal_fault === 1'b0 && kicks == 2 &&
         normal_mode(code) && code >= 25 && code <= 27;
    report("second_kick", ok, $sformatf("code %0d, kicks %0d, latch %.2f ms",
                                        code, kicks, (restore_time - start_time) / 1.0e6));

    // reset in the middle of a calibration
    osc_mode = RUN;
    @(negedge clk);
    cal_en = 1'b1;
    repeat (1000) @(negedge clk);
    ok = osc_en === 1'b1;
    #300 rst_n = 1'b0;
    #1;
    ok &= normal_mode(6'd32) && cal_done === 1'b0 && cal_range === 1'b0 && cal_fault === 1'b0 && hold === 1'b1;
    cal_en = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);
    ok &= normal_mode(6'd32) && cal_done === 1'b0 && cal_fault === 1'b0 && hold_fall == HOLD_CYCLES;
    report("reset_mid", ok, $sformatf("code %0d, osc_en %b, kick %b, comp_en %b, hold fell at cycle %0d",
                                      code, osc_en, kick, comp_en, hold_fall));

    // cal_en during hold, and around its fall
    held_start_case("held_10", 10);
    held_start_case("held_97", 97);
    held_start_case("held_98", 98);
    held_start_case("held_99", 99);

    report("no_overlap", overlaps == 0, $sformatf("%0d cycles with osc_en high while hold was high", overlaps));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish;
  end

endmodule
