`timescale 1ns / 1ps

module diptune_model (
  input  logic       osc_en,
  input  logic       kick,
  input  logic       comp_en,
  input  logic [5:0] code,
  output logic       comp_out,
  output real        f0_hz,
  output real        osc_hz,
  output real        gain_db,
  output real        bandwidth_hz
);

  `include "diptune_corner.svh"

  localparam real PI = 3.14159265358979;

  // SI units
  localparam real GM_UNIT      = GM_UNIT_NS * 1.0e-9;
  localparam real GM_PHASE     = GM_PHASE_MRAD * 1.0e-3;
  localparam real C1           = C1_PF * 1.0e-12;
  localparam real C2           = C2_PF * 1.0e-12;
  localparam real R1           = R1_MOHM * 1.0e6;
  localparam real R2           = R2_MOHM * 1.0e6;
  localparam real RT           = R1 + R2;
  localparam real GO           = GO_NS * 1.0e-9;
  localparam real COMP_DELAY   = COMP_DELAY_NS * 1.0e-9;

  // bench knobs
  real f0_scale = 1.0;
  real bit_error_lsb[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real start_phase_ns = 0.0;

  // tail DAC
  function automatic real bit_units(input int b);
    case (b)
      0:       return BIT0_UNITS;
      1:       return BIT1_UNITS;
      2:       return BIT2_UNITS;
      3:       return BIT3_UNITS;
      4:       return BIT4_UNITS;
      default: return BIT5_UNITS;
    endcase
  endfunction

  function automatic real units(input logic [5:0] setting);
    real total = BASE_UNITS;
    for (int b = 0; b < 6; b++)
      if (setting[b]) total += bit_units(b) + bit_error_lsb[b];
    return total;
  endfunction

  function automatic real gm(input logic [5:0] setting);
    real n = units(setting);
    return GM_UNIT * n * (1.0 - GM_BOW * (n - 64.0));
  endfunction

  // biquad
  function automatic real f0_at(input logic [5:0] setting);
    return f0_scale * gm(setting) / (2.0 * PI * $sqrt(C1 * C2));
  endfunction

  function automatic real h0_at(input logic [5:0] setting);
    real g = gm(setting);
    return g * RT / (g * R1 + 1.0 + GO * RT);
  endfunction

  function automatic real q_at(input logic [5:0] setting);
    return h0_at(setting) * $sqrt(C2 / C1);
  endfunction

  function automatic real damping_at(input logic [5:0] setting);
    return 1.0 / q_at(setting) + 2.0 * GM_PHASE;
  endfunction

  function automatic real gain_db_at(input logic [5:0] setting);
    return 20.0 * $log10(h0_at(setting) / (q_at(setting) * damping_at(setting)));
  endfunction

  function automatic real bandwidth_at(input logic [5:0] setting);
    return f0_at(setting) * damping_at(setting);
  endfunction

  // relay oscillation
  function automatic real relay_lag(input logic [5:0] setting);
    return 2.0 * PI * f0_at(setting) * COMP_DELAY + $asin(COMP_HYST_MV / (2.0 * OSC_AMPLITUDE_MV));
  endfunction

  // the offset is measured at code 32, and the comparator's lag carries it to the other codes
  function automatic real osc_offset(input logic [5:0] setting);
    real q_osc = 2.0 * PI * f0_at(setting) * C2 * RT;
    return OSC_OFFSET_PCT / 100.0 - ($tan(relay_lag(setting)) - $tan(relay_lag(6'd32))) / (2.0 * q_osc);
  endfunction

  function automatic real osc_at(input logic [5:0] setting);
    return f0_at(setting) * (1.0 + osc_offset(setting));
  endfunction

  always_comb begin
    f0_hz        = f0_at(code);
    osc_hz       = osc_at(code);
    gain_db      = gain_db_at(code);
    bandwidth_hz = bandwidth_at(code);
  end

  // comparator
  logic        level = 1'b0;
  int unsigned run = 0;

  assign comp_out = level & osc_en & comp_en;

  // each half period takes the code present at its start; the delays are computed at run
  // time, and the ZERODLY lint would otherwise stop a Verilator build
  task automatic oscillate(input int unsigned this_run);
    /* verilator lint_off ZERODLY */
    #(FIRST_EDGE_US * 1.0e3 + start_phase_ns);
    while (this_run == run) begin
      level = ~level;
      #(0.5e9 / osc_at(code));
    end
    /* verilator lint_on ZERODLY */
  endtask

  // a kick or the end of oscillation mode stops the running oscillation, and the end of a kick starts a new one
  always @(kick, negedge osc_en, negedge comp_en) begin
    run++;
    level = 1'b0;
    if (kick === 1'b0 && osc_en === 1'b1 && comp_en === 1'b1)
      fork
        oscillate(run);
      join_none
  end

endmodule
