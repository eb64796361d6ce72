`timescale 1ns / 1ps

module tb_model_sweep;

  localparam real CLOCK_NS   = 1000.0;
  localparam real CARRIER_HZ = 38.0e3;
  localparam int  TARGET     = 211;
  localparam int  POSITIONS  = 11;
  localparam int  PHASES     = 4;
  localparam int  LIMIT      = 10000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [9:0] target = 10'(TARGET);
  logic [5:0] code;
  logic       osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold;
  wire        comp_out;
  real        f0_hz;

  diptune_cal dut (.*);

  diptune_model model (
    .osc_en,
    .kick,
    .comp_en,
    .code,
    .comp_out,
    .f0_hz,
    .osc_hz(),
    .gain_db(),
    .bandwidth_hz()
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  realtime latch_time, enable_time_last;
  always @(negedge osc_en) latch_time = $realtime;

  real worst_error_pct = 0.0;
  real worst_time_ms = 0.0;
  int  calibrations = 0;
  int  faults = 0;
  bit  points = 1'b0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // one calibration from reset, with the model's knobs already set. cal_en comes while hold is
  // still high, so the time from cal_en rising to osc_en falling includes the wait for its release
  task automatic calibrate();
    realtime enable_time;
    real     error_pct, time_ms;
    int      cycles = 0;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    latch_time  = 0;
    cal_en      = 1'b1;
    enable_time = $realtime;
    enable_time_last = enable_time;
    repeat (10) @(negedge clk);
    cal_en = 1'b0;
    while (cal_done !== 1'b1 && cal_fault !== 1'b1 && cycles < LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (cycles == LIMIT) $fatal(1, "calibration %0d ended with neither cal_done nor cal_fault", calibrations + 1);

    calibrations++;
    time_ms = (latch_time - enable_time) / 1.0e6;
    if (time_ms > worst_time_ms) worst_time_ms = time_ms;
    if (cal_fault === 1'b1) begin
      faults++;
    end else begin
      error_pct = 100.0 * (f0_hz - CARRIER_HZ) / CARRIER_HZ;
      if (magnitude(error_pct) > magnitude(worst_error_pct)) worst_error_pct = error_pct;
    end
    if (points)
      $display("# scale %.5f, phase %.0f ns, code %0d, range %b, fault %b, error %.3f %%, latch %.3f ms",
               model.f0_scale, model.start_phase_ns, code, cal_range, cal_fault, error_pct, time_ms);
  endtask

  initial begin
    real fraction, low, high, scale, error_lsb;
    int  carry, b;

    points = $test$plusargs("points");
    #2300;
    rst_n = 1'b1;

    // the code that 38.0 kHz needs, without DNL, and the carry nearest it
    fraction = 63.0;
    for (int c = 0; c < 63; c++)
      if (model.f0_at(6'(c)) <= CARRIER_HZ && model.f0_at(6'(c + 1)) > CARRIER_HZ)
        fraction = c + (CARRIER_HZ - model.f0_at(6'(c))) / (model.f0_at(6'(c + 1)) - model.f0_at(6'(c)));
    if (model.f0_at(6'd0) > CARRIER_HZ) fraction = 0.0;
    carry = $rtoi(fraction / 4.0 + 0.5) * 4;
    if (carry < 4) carry = 4;
    if (carry > 60) carry = 60;
    b = 2;
    while (carry % (1 << (b + 1)) == 0) b++;

    // the model's own f0 at the codes that the transistors are compared at, and one calibration as it stands
    $display("model_f0_code0_hz = %.2f", model.f0_at(6'd0));
    $display("model_f0_code32_hz = %.2f", model.f0_at(6'd32));
    $display("model_f0_code63_hz = %.2f", model.f0_at(6'd63));
    calibrate();
    $display("nominal_code = %0d", code);
    $display("nominal_error_pct = %.4f", 100.0 * (f0_hz - CARRIER_HZ) / CARRIER_HZ);
    $display("nominal_time_ms = %.4f", (latch_time - enable_time_last) / 1.0e6);

    // 38.0 kHz at every tenth of the step below the carry, 0.5 LSB of DNL either way
    for (int sign = 0; sign < 2; sign++) begin
      error_lsb = sign == 0 ? 0.5 : -0.5;
      model.f0_scale = 1.0;
      model.bit_error_lsb[b] = error_lsb;
      low  = model.f0_at(6'(carry - 1));
      high = model.f0_at(6'(carry));
      for (int position = 0; position < POSITIONS; position++) begin
        scale = CARRIER_HZ / (low + (high - low) * position / (POSITIONS - 1.0));
        for (int phase = 0; phase < PHASES; phase++) begin
          model.f0_scale       = scale;
          model.start_phase_ns = phase * CLOCK_NS / PHASES;
          calibrate();
        end
      end
    end

    $display("cal_error_pct = %.4f", worst_error_pct);
    $display("cal_time_ms = %.4f", worst_time_ms);
    $display("calibrations = %0d", calibrations);
    $display("cal_faults = %0d", faults);
    $display("sweep done");
    $finish(0);
  end

endmodule
