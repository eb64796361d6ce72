`timescale 1ns / 1ps

module tb_logic;

  localparam real CLOCK_NS    = 1000.0;
  localparam real LATCH_MS    = 5.0;
  localparam real RINGDOWN_PER_COUNT = 2.375;
  localparam int  LARGEST_TARGET = 460;
  localparam real KICK_US     = 4.0;
  localparam real WATCHDOG_US = 150.0;
  localparam real TIMEOUT_US  = 5000.0;
  localparam int  TARGET      = 211;
  localparam int  HOLD_CYCLES = 100;
  localparam int  START_CYCLES = 3;
  localparam int  ACTIVITY_CYCLES = 2000;

  // rst_n is low from time zero with no edge, as d_cosim gives it to Verilator, so the flip-flops
  // reset only on clock edges until the first release
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [9:0] target = 10'(TARGET);
  logic [5:0] code;
  logic       osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold;
  wire        comp_out;

  diptune_cal dut (.*);

  diptune_model model (
    .osc_en,
    .kick,
    .comp_en,
    .code,
    .comp_out,
    .f0_hz(),
    .osc_hz(),
    .gain_db(),
    .bandwidth_hz()
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // comparator failures, made by forcing comp_out
  typedef enum {FREE, SILENT, ONE_EDGE, STOP, LATE} comparator_fault_t;

  comparator_fault_t comparator_fault = FREE;
  realtime           stop_time;

  always @(posedge comp_out) if (comparator_fault == ONE_EDGE) force comp_out = 1'b1;
  always @(posedge clk) if (comparator_fault == STOP && $realtime >= stop_time) force comp_out = 1'b0;

  // event records
  realtime enable_time, osc_time, latch_time, done_time, done_fall, fault_time, last_edge, kick_rise, kick_width;
  int      kicks, edges, mode_errors, gated_edges;

  always @(posedge osc_en) if (osc_time == 0) osc_time = $realtime;
  always @(negedge osc_en) latch_time = $realtime;
  always @(posedge cal_done) done_time = $realtime;
  always @(negedge cal_done) done_fall = $realtime;
  always @(posedge dut.gated_clk) gated_edges++;
  always @(posedge cal_fault) fault_time = $realtime;
  always @(negedge kick) if (kick_width == 0) kick_width = $realtime - kick_rise;
  always @(negedge clk) if (rst_n && comp_en !== osc_en) mode_errors++;

  always @(comp_out) begin
    edges++;
    last_edge = $realtime;
  end

  // hold must be high in reset and for HOLD_CYCLES rising clock edges after each release, and
  // never together with osc_en; the counts run until the next case line
  int cycle, hold_fall, start_cycle, hold_errors, overlaps;

  always @(posedge clk or negedge rst_n) cycle = rst_n ? cycle + 1 : 0;

  always @(negedge rst_n) begin
    hold_fall   = 0;
    start_cycle = 0;
  end

  always @(negedge clk) begin
    if (hold !== (!rst_n || cycle < HOLD_CYCLES)) hold_errors++;
    if (hold !== 1'b0 && osc_en !== 1'b0) overlaps++;
    if (!rst_n) begin
      hold_fall   = 0;
      start_cycle = 0;
    end else begin
      if (hold === 1'b0 && hold_fall == 0) hold_fall = cycle;
      if (osc_en === 1'b1 && start_cycle == 0) start_cycle = cycle;
    end
  end

  // a late comparator comes alive with the watchdog's second kick
  always @(posedge kick) begin
    kicks++;
    kick_rise = $realtime;
    if (comparator_fault == LATE && kicks == 2) release comp_out;
  end

  task automatic clear_records();
    enable_time = 0;
    osc_time    = 0;
    latch_time  = 0;
    done_time   = 0;
    done_fall   = 0;
    fault_time  = 0;
    last_edge   = 0;
    kick_width  = 0;
    kicks       = 0;
    edges       = 0;
    mode_errors = 0;
  endtask

  // one calibration, ends on cal_done, cal_fault or 10 ms
  task automatic calibrate();
    int cycles = 0;
    clear_records();
    @(negedge clk);
    cal_en      = 1'b1;
    enable_time = $realtime;
    repeat (10) @(negedge clk);
    cal_en = 1'b0;
    while (cal_done !== 1'b1 && cal_fault !== 1'b1 && cycles < 10000) begin
      @(negedge clk);
      cycles++;
    end
    repeat (5) @(negedge clk);
  endtask

  // model settings
  task automatic set_model(input real scale, input real phase_ns);
    model.f0_scale       = scale;
    model.start_phase_ns = phase_ns;
    for (int b = 0; b < 6; b++) model.bit_error_lsb[b] = 0.0;
  endtask

  function automatic real model_count(input int setting);
    return 8.0e9 / (CLOCK_NS * model.osc_at(6'(setting)));
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic int nearest_code(input int goal);
    int best = 0;
    for (int c = 1; c < 64; c++)
      if (distance(model_count(c), goal) < distance(model_count(best), goal)) best = c;
    return best;
  endfunction

  function automatic bit normal_mode(input logic [5:0] expected);
    return code === expected && osc_en === 1'b0 && kick === 1'b0 && comp_en === 1'b0 && comp_out === 1'b0;
  endfunction

  function automatic bit near(input real value, input real expected, input real tolerance);
    return distance(value, expected) <= tolerance;
  endfunction

  function automatic string add_miss(input string misses, input bit ok, input string item);
    if (ok) return misses;
    return misses == "" ? item : {misses, ", ", item};
  endfunction

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input string misses, input string detail);
    if (misses == "") begin
      passed++;
      $display("%-13s pass  %s", name, detail);
    end else begin
      failed++;
      $display("%-13s FAIL  %s, missed: %s", name, detail, misses);
    end
    hold_errors = 0;
    overlaps    = 0;
  endtask

  // every count the logic takes can be off by up to one clock cycle, and the final choice
  // weighs two counts, so a latched code passes when its model count lies less than 2 counts
  // further from the target than that of the nearest code; the range flag must be set when
  // the end code is more than 1 count beyond the target, and may be set within 1 count.
  // The latch time runs from cal_en rising to osc_en falling, so where cal_en comes while hold
  // is high it includes the wait for the release
  task automatic check_calibration(input int expected_kicks, input bit range_case,
                                   output string misses, output string detail);
    int  nearest = nearest_code(int'(target));
    real best = distance(model_count(nearest), target);
    real error = $isunknown(code) ? 1.0e9 : distance(model_count(int'(code)), target);
    bit  range_needed = model_count(63) > target + 1.0 || model_count(0) < target - 1.0;
    bit  range_allowed = model_count(63) > target - 1.0 || model_count(0) < target + 1.0;
    real latch_ms = (latch_time - enable_time) / 1.0e6;
    real done_ms = (done_time - enable_time) / 1.0e6;
    real done_us = (done_time - latch_time) / 1.0e3;
    real wait_us = RINGDOWN_PER_COUNT * target;

    misses = "";
    misses = add_miss(misses, cal_done === 1'b1, "cal_done");
    misses = add_miss(misses, cal_fault === 1'b0, "cal_fault");
    misses = add_miss(misses, error < best + 2.0, "code");
    misses = add_miss(misses, cal_range === 1'b1 ? range_allowed : cal_range === 1'b0 && !range_needed, "cal_range");
    misses = add_miss(misses, !range_case || range_needed, "range target");
    misses = add_miss(misses, normal_mode(code), "normal mode");
    misses = add_miss(misses, latch_time > enable_time && latch_ms < LATCH_MS, "latch time");
    misses = add_miss(misses, done_us > wait_us - 2.0 && done_us < wait_us + 0.001, "done delay");
    misses = add_miss(misses, int'(target) > LARGEST_TARGET || (done_time > enable_time && done_ms < LATCH_MS),
                      "done time");
    misses = add_miss(misses, kicks == expected_kicks && near(kick_width / 1.0e3, KICK_US, 0.001), "kick");
    misses = add_miss(misses, mode_errors == 0, "comp_en");
    misses = add_miss(misses, hold_errors == 0 && overlaps == 0, "hold");
    detail = $sformatf("target %0d, code %0d (%.1f counts), nearest %0d (%.1f counts), range %b, latch %.3f ms, done %.3f ms, kicks %0d",
                       target, code, model_count(int'(code)), nearest, model_count(nearest), cal_range, latch_ms, done_ms,
                       kicks);
  endtask

  // a fault restores code 32 without cal_done, at a time counted from the given event, which is
  // osc_en rising or a comparator edge and so does not include any wait for hold
  task automatic check_fault(input int expected_kicks, input realtime from, input real min_us, input real max_us,
                             output string misses, output string detail);
    real fault_us = (fault_time - from) / 1.0e3;

    misses = "";
    misses = add_miss(misses, cal_fault === 1'b1, "cal_fault");
    misses = add_miss(misses, cal_done === 1'b0 && done_time == 0, "cal_done");
    misses = add_miss(misses, cal_range === 1'b0, "cal_range");
    misses = add_miss(misses, normal_mode(6'd32), "code 32 in normal mode");
    misses = add_miss(misses, kicks == expected_kicks, "kicks");
    misses = add_miss(misses, fault_time > from && fault_us >= min_us && fault_us <= max_us, "fault time");
    misses = add_miss(misses, mode_errors == 0, "comp_en");
    misses = add_miss(misses, hold_errors == 0 && overlaps == 0, "hold");
    detail = $sformatf("code %0d, fault %b, kicks %0d, edges %0d, fault %.1f us after the reference",
                       code, cal_fault, kicks, edges, fault_us);
  endtask

  // cases
  task automatic normal_case(input string name, input int goal, input real scale, input real phase_ns);
    string misses, detail;
    set_model(scale, phase_ns);
    target = 10'(goal);
    calibrate();
    check_calibration(1, 1'b0, misses, detail);
    report(name, misses, detail);
  endtask

  // 0.5 LSB of DNL on the carry nearest the code that the default target needs, with the
  // target placed at the given fraction of that code step
  task automatic dnl_case(input string name, input real error_lsb, input real position, input real phase_ns);
    string misses, detail;
    int    carry, b;
    real   low, high;
    set_model(1.0, phase_ns);
    carry = (nearest_code(TARGET) + 2) / 4 * 4;
    if (carry < 4) carry = 4;
    if (carry > 60) carry = 60;
    b = 2;
    while (carry % (1 << (b + 1)) == 0) b++;
    model.bit_error_lsb[b] = error_lsb;
    low  = model.osc_at(6'(carry - 1));
    high = model.osc_at(6'(carry));
    model.f0_scale = 8.0e9 / (CLOCK_NS * TARGET) / (low + position * (high - low));
    target = 10'(TARGET);
    calibrate();
    check_calibration(1, 1'b0, misses, detail);
    report(name, misses, {detail, $sformatf(", carry %0d, bit %0d, %.1f LSB", carry, b, error_lsb)});
  endtask

  // the target placed at a fraction of the code step above the given code, in counts
  task automatic step_case(input string name, input int low, input real position, input real phase_ns);
    string misses, detail;
    real   scale;
    set_model(1.0, phase_ns);
    scale = ((1.0 - position) * model_count(low) + position * model_count(low + 1)) / TARGET;
    model.f0_scale = scale;
    target = 10'(TARGET);
    calibrate();
    check_calibration(1, 1'b0, misses, detail);
    report(name, misses, {detail, $sformatf(", %.2f of the step from code %0d, f0 scale %.4f, phase %.0f ns",
                                            position, low, scale, phase_ns)});
  endtask

  task automatic range_case(input string name, input bit top);
    string misses, detail;
    set_model(1.0, 250.0);
    if (top) target = 10'($rtoi(0.85 * model_count(63)));
    else target = 10'($rtoi(1.15 * model_count(0)) + 1);
    calibrate();
    check_calibration(1, 1'b1, misses, detail);
    report(name, misses, detail);
  endtask

  task automatic comparator_case(input string name, input comparator_fault_t kind);
    string   misses, detail;
    realtime from;
    set_model(1.0, 0.0);
    target = 10'(TARGET);
    comparator_fault = kind;
    stop_time = $realtime + 1.0e6;
    if (kind == SILENT) force comp_out = 1'b0;
    calibrate();

    // the first watchdog runs from osc_en or the last edge, the second from the first's kick
    from = kind == SILENT ? osc_time : last_edge;
    comparator_fault = FREE;
    release comp_out;
    @(negedge clk);
    if (kind == SILENT)
      check_fault(2, from, 2.0 * WATCHDOG_US - 1.0, 2.0 * WATCHDOG_US + 1.0, misses, detail);
    else
      check_fault(2, from, 2.0 * WATCHDOG_US, 2.0 * WATCHDOG_US + 5.0, misses, detail);
    report(name, misses, detail);
  endtask

  task automatic second_kick_case(input string name);
    string misses, detail;
    set_model(1.0, 500.0);
    target = 10'(TARGET);
    comparator_fault = LATE;
    force comp_out = 1'b0;
    calibrate();
    comparator_fault = FREE;
    release comp_out;
    @(negedge clk);
    check_calibration(2, 1'b0, misses, detail);
    report(name, misses, detail);
  endtask

  // a slow oscillation runs into the 5000-cycle limit before the search ends
  task automatic timeout_case(input string name);
    string misses, detail;
    set_model(0.2, 0.0);
    target = 10'(TARGET);
    calibrate();
    check_fault(1, osc_time, TIMEOUT_US - 1.0, TIMEOUT_US + 1.0, misses, detail);
    report(name, misses, detail);
  endtask

  // reset 1.2 ms into a calibration, then a whole calibration from the reset state
  task automatic reset_case(input string name);
    string misses, detail, after_misses;
    bit    running, held, idle;
    set_model(1.0, 750.0);
    target = 10'(TARGET);
    clear_records();
    @(negedge clk);
    cal_en      = 1'b1;
    enable_time = $realtime;
    repeat (10) @(negedge clk);
    cal_en = 1'b0;
    while ($realtime < enable_time + 1.2e6) @(negedge clk);
    running = osc_en === 1'b1;
    #300 rst_n = 1'b0;
    #1;
    held = normal_mode(6'd32) && cal_done === 1'b0 && cal_range === 1'b0 && cal_fault === 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);
    idle = normal_mode(6'd32) && cal_done === 1'b0 && cal_fault === 1'b0 && kicks == 1;

    calibrate();
    check_calibration(1, 1'b0, after_misses, detail);
    misses = "";
    misses = add_miss(misses, running, "running before reset");
    misses = add_miss(misses, held, "state in reset");
    misses = add_miss(misses, idle, "idle after reset");
    if (after_misses != "") misses = add_miss(misses, 1'b0, after_misses);
    report(name, misses, {"after reset: ", detail, $sformatf(", hold fell at cycle %0d", hold_fall)});
  endtask

  // a reset, then cal_en the given number of cycles after the release, while hold is still high.
  // The start waits for the cycle after hold falls, and the synchroniser delays a later cal_en
  // by three cycles
  task automatic held_case(input string name, input int delay, input real phase_ns);
    string misses, detail;
    int    expected;
    set_model(1.0, phase_ns);
    target = 10'(TARGET);
    @(negedge clk);
    #300 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #250 rst_n = 1'b1;
    repeat (delay - 1) @(negedge clk);
    calibrate();

    expected = delay + 3 > HOLD_CYCLES + 1 ? delay + 3 : HOLD_CYCLES + 1;
    check_calibration(1, 1'b0, misses, detail);
    misses = add_miss(misses, hold_fall == HOLD_CYCLES && start_cycle == expected, "start cycle");
    report(name, misses, {detail, $sformatf(", cal_en at cycle %0d, hold fell at cycle %0d, start at cycle %0d",
                                            delay, hold_fall, start_cycle)});
  endtask

  // the first release after time zero, where hold must last HOLD_CYCLES. Verilator sees no reset
  // edge there, as under d_cosim, so a gate closed through reset would end hold at once
  task automatic power_up_case(input string name);
    string misses, detail;
    bit    held;
    held = normal_mode(6'd32) && cal_done === 1'b0 && cal_range === 1'b0 && cal_fault === 1'b0 && hold === 1'b1;
    rst_n = 1'b1;
    repeat (HOLD_CYCLES + 2) @(negedge clk);
    misses = "";
    misses = add_miss(misses, held, "state in reset");
    misses = add_miss(misses, hold_fall == HOLD_CYCLES && hold_errors == 0, "hold");
    misses = add_miss(misses, normal_mode(6'd32) && cal_done === 1'b0 && cal_fault === 1'b0, "idle after hold");
    report(name, misses, $sformatf("code %0d, hold fell at cycle %0d, %0d hold errors, %0d gated clock edges",
                                   code, hold_fall, hold_errors, gated_edges));
  endtask

  // cal_en after the gate has been closed for a long time: no gated edge meanwhile, and the start
  // comes as many cycles after cal_en as with a free clock
  task automatic idle_case(input string name, input int idle_cycles);
    string misses, detail;
    int    idle_edges;
    real   start_us;
    set_model(1.0, 125.0);
    target = 10'(TARGET);
    calibrate();
    gated_edges = 0;
    repeat (idle_cycles) @(negedge clk);
    idle_edges = gated_edges;

    calibrate();
    start_us = (osc_time - enable_time) / 1.0e3;
    check_calibration(1, 1'b0, misses, detail);
    misses = add_miss(misses, idle_edges == 0, "gate closed");
    misses = add_miss(misses, near(start_us, START_CYCLES - 0.5, 0.001), "start cycle");
    report(name, misses, {detail, $sformatf(", %0d gated edges in %0d idle cycles, start %.1f us after cal_en",
                                            idle_edges, idle_cycles, start_us)});
  endtask

  // a reset pulse between two clock edges while the gate is closed must clear every output at once,
  // and hold must then run its whole time on the reopened gate
  task automatic closed_reset_case(input string name);
    string misses, detail;
    bit    done_before, cleared, held;
    set_model(1.0, 625.0);
    target = 10'(TARGET);
    calibrate();
    repeat (300) @(negedge clk);
    done_before = cal_done === 1'b1 && !dut.clock_enable;

    #200 rst_n = 1'b0;
    #1;
    cleared = normal_mode(6'd32) && cal_done === 1'b0 && cal_range === 1'b0 && cal_fault === 1'b0 && hold === 1'b1;
    #99 rst_n = 1'b1;
    repeat (HOLD_CYCLES + 2) @(negedge clk);
    held = hold_fall == HOLD_CYCLES && hold_errors == 0;
    repeat (20) @(negedge clk);

    calibrate();
    check_calibration(1, 1'b0, misses, detail);
    misses = add_miss(misses, done_before, "gate closed before reset");
    misses = add_miss(misses, cleared, "state in reset");
    misses = add_miss(misses, held, "hold after reset");
    report(name, misses, {detail, $sformatf(", hold fell at cycle %0d", hold_fall)});
  endtask

  // a second calibration straight after the first, with the filter moved between them
  task automatic second_case(input string name);
    string misses, detail, first_misses;
    int    first_code;
    set_model(1.0, 375.0);
    target = 10'(TARGET);
    calibrate();
    check_calibration(1, 1'b0, first_misses, detail);
    first_code = int'(code);

    set_model(0.95, 125.0);
    calibrate();
    check_calibration(1, 1'b0, misses, detail);
    misses = add_miss(misses, first_misses == "", {"first: ", first_misses});
    misses = add_miss(misses, done_fall > enable_time && done_fall == osc_time, "cal_done cleared at the start");
    misses = add_miss(misses, int'(code) != first_code, "code moved");
    report(name, misses, {detail, $sformatf(", first code %0d", first_code)});
  endtask

  // normal mode after a calibration at the nominal target, dumped for the flow's power report
  task automatic activity_dump(input string file);
    realtime from;
    set_model(1.0, 0.0);
    target = 10'(TARGET);
    calibrate();
    repeat (20) @(negedge clk);
    if (cal_done !== 1'b1) $fatal(1, "no calibration ended before the activity dump");
    $dumpfile(file);
    $dumpvars(0, dut);
    from = $realtime;
    repeat (ACTIVITY_CYCLES) @(negedge clk);
    $dumpflush;
    $display("activity from %.0f ns to %.0f ns", from, $realtime);
  endtask

  initial begin
    int first_step;
    string activity_file;

    #2300;
    power_up_case("power_up");
    repeat (20) @(negedge clk);

    if ($value$plusargs("activity=%s", activity_file)) begin
      activity_dump(activity_file);
      $finish(0);
    end

    // the cases below start with hold low, so their latch times include no wait for it

    normal_case("nominal", TARGET, 1.0, 0.0);
    normal_case("phase_250", TARGET, 1.0, 250.0);
    normal_case("scale_low", TARGET, 0.93, 500.0);
    normal_case("scale_high", TARGET, 1.08, 750.0);
    normal_case("target_40k", 200, 1.0, 125.0);
    normal_case("target_35k", 229, 0.97, 375.0);
    set_model(1.0, 0.0);
    first_step = nearest_code(TARGET) > 61 ? 61 : nearest_code(TARGET);
    for (int i = 0; i < 8; i++)
      step_case($sformatf("step_%0d", i), first_step + i / 4, (i % 4) / 4.0, 250.0 * (i % 4));
    dnl_case("dnl_plus", 0.5, 0.5, 0.0);
    dnl_case("dnl_minus", -0.5, 0.25, 625.0);
    range_case("range_top", 1'b1);
    range_case("range_bottom", 1'b0);
    comparator_case("no_edge", SILENT);
    comparator_case("one_edge", ONE_EDGE);
    comparator_case("stop_mid", STOP);
    second_kick_case("second_kick");
    timeout_case("timeout");
    reset_case("reset_mid");
    held_case("held_10", 10, 375.0);
    held_case("held_97", 97, 875.0);
    held_case("held_99", 99, 500.0);
    idle_case("idle_long", 3000);
    closed_reset_case("reset_closed");
    second_case("second");
    normal_case("ringdown_180", 180, 1.0, 250.0);
    normal_case("ringdown_307", 307, 1.0, 750.0);
    normal_case("target_460", LARGEST_TARGET, 1.0, 0.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
