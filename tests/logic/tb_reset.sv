`timescale 1ns / 1ps

module tb_reset;

  localparam logic [5:0] CODE_RESET  = 6'd32;
  localparam int         TARGET      = 211;
  localparam int         HOLD_CYCLES = 100;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;

  // reset and inputs start unknown, as from an unpowered comparator and host
  logic       rst_n;
  logic       cal_en;
  logic       comp_out;
  logic [9:0] target;
  logic [5:0] code;
  logic       osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold;

  diptune_cal dut (.*);

  // every register inside, gated or not, and the clock gate's enable, with their values in reset
  localparam int REGISTER_BITS = 101;

  wire [REGISTER_BITS-1:0] registers = {
    dut.cal_en_meta, dut.cal_en_sync, dut.cal_en_last, dut.clock_enable,
    dut.comp_meta, dut.comp_sync, dut.comp_last, dut.hold_timer, dut.start_pending,
    dut.state, dut.kick_timer, dut.periods, dut.count, dut.count_kept, dut.count_rejected,
    dut.any_kept, dut.any_rejected, dut.kept, dut.bit_index, dut.final_window,
    dut.watchdog, dut.retried, dut.elapsed, dut.ringdown
  };

  wire [REGISTER_BITS-1:0] registers_reset = {
    3'b000, 1'b1,
    3'b000, 7'd0, 1'b0,
    3'd0, 3'd0, 4'd0, 10'd0, 10'd0, 10'd0,
    1'b0, 1'b0, 6'd0, 3'd5, 1'b0,
    8'd0, 1'b0, 13'd0, 12'd0
  };

  initial forever begin
    wait (clock_on);
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  int unknown_bits = 0;
  int wrong_bits = 0;
  int checked_bits = 0;

  task automatic check(input string point, input string name, input int width,
                       input logic [5:0] value, input logic [5:0] expected);
    string got = "";
    string wanted = "";
    bit    differs = 1'b0;
    for (int i = width - 1; i >= 0; i--) begin
      got    = {got, $sformatf("%b", value[i])};
      wanted = {wanted, $sformatf("%b", expected[i])};
      checked_bits++;
      if ($isunknown(value[i])) begin
        unknown_bits++;
        differs = 1'b1;
      end else if (value[i] !== expected[i]) begin
        wrong_bits++;
        differs = 1'b1;
      end
    end
    if (differs)
      $display("mismatch %s %s = %s, expected %s", point, name, got, wanted);
  endtask

  task automatic sample_registers(input string point);
    string got = "";
    string wanted = "";
    bit    differs = 1'b0;
    for (int i = REGISTER_BITS - 1; i >= 0; i--) begin
      got    = {got, $sformatf("%b", registers[i])};
      wanted = {wanted, $sformatf("%b", registers_reset[i])};
      checked_bits++;
      if ($isunknown(registers[i])) begin
        unknown_bits++;
        differs = 1'b1;
      end else if (registers[i] !== registers_reset[i]) begin
        wrong_bits++;
        differs = 1'b1;
      end
    end
    $display("registers %s %s", point, got);
    if (differs)
      $display("mismatch %s registers = %s, expected %s", point, got, wanted);
  endtask

  // hold is the one output that is not at its reset value once the hold time has passed
  task automatic sample(input string point, input bit held = 1'b1);
    $display("sample %s code=%b osc_en=%b kick=%b comp_en=%b cal_done=%b cal_range=%b cal_fault=%b hold=%b",
             point, code, osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold);
    check(point, "code", 6, code, CODE_RESET);
    check(point, "osc_en", 1, 6'(osc_en), 6'b0);
    check(point, "kick", 1, 6'(kick), 6'b0);
    check(point, "comp_en", 1, 6'(comp_en), 6'b0);
    check(point, "cal_done", 1, 6'(cal_done), 6'b0);
    check(point, "cal_range", 1, 6'(cal_range), 6'b0);
    check(point, "cal_fault", 1, 6'(cal_fault), 6'b0);
    check(point, "hold", 1, 6'(hold), 6'(held));
  endtask

  // every cycle up to the given one after a release, then the cycles around the fall of hold
  task automatic after_release(input string prefix, input int last);
    for (int cycle = 1; cycle <= HOLD_CYCLES + 1; cycle++) begin
      @(negedge clk);
      if (cycle <= last || cycle >= HOLD_CYCLES - 1)
        sample($sformatf("%s_%0d", prefix, cycle), cycle < HOLD_CYCLES);
    end
  endtask

  initial begin
    // power-up
    #100;
    if ({code, osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold} !== 13'bx)
      $fatal(1, "outputs are known before reset, so a register left out of the reset would not show");

    // reset asserted with the clock stopped
    // rst_n falls from x after time zero, so the always_ff blocks see the edge
    rst_n = 1'b0;
    #1 sample("held_stopped_1ns");
    sample_registers("held_stopped_1ns");
    comp_out = 1'b1;
    #300 comp_out = 1'b0;
    #300 comp_out = 1'bx;
    #400 sample("held_stopped_1us");
    sample_registers("held_stopped_1us");

    // clock running under reset, inputs still unknown
    clock_on = 1'b1;
    for (int edges = 1; edges <= 8; edges++) begin
      @(negedge clk);
      sample($sformatf("held_edge_%0d", edges));
      sample_registers($sformatf("held_edge_%0d", edges));
    end

    // inputs defined before the release
    cal_en   = 1'b0;
    comp_out = 1'b0;
    target   = 10'(TARGET);
    repeat (2) @(negedge clk);
    sample("held_inputs_defined");
    sample_registers("held_inputs_defined");

    // release between clock edges
    #250 rst_n = 1'b1;
    #1 sample("released");
    sample_registers("released");
    after_release("run", 16);

    // reset in the middle of a calibration, clock running
    cal_en = 1'b1;
    repeat (4) @(negedge clk);
    if (osc_en !== 1'b1 || kick !== 1'b1 || comp_en !== 1'b1)
      $fatal(1, "the calibration did not start, so the second reset would find the reset values already");
    #300 rst_n = 1'b0;
    #1 sample("again_held_1ns");
    sample_registers("again_held_1ns");
    cal_en = 1'b0;
    for (int edges = 1; edges <= 3; edges++) begin
      @(negedge clk);
      sample($sformatf("again_held_edge_%0d", edges));
      sample_registers($sformatf("again_held_edge_%0d", edges));
    end
    #250 rst_n = 1'b1;
    #1 sample("again_released");
    sample_registers("again_released");
    after_release("again_run", 8);

    // totals
    $display("unknown_bits = %0d", unknown_bits);
    $display("wrong_bits = %0d", wrong_bits);
    $display("checked_bits = %0d", checked_bits);
    $display("reset test finished");
    $finish(0);
  end

endmodule
