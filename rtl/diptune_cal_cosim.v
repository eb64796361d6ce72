`timescale 1ns / 1ps

// vlnggen reorders separate ports, so every signal rides in one of two vectors.
// d_cosim lists the bits of a vector most significant first:
//   inputs  [clk rst_n cal_en comp_out target9 .. target0]
//   outputs [osc_en kick comp_en cal_done cal_range cal_fault ~hold ~code5 code4 .. code0]
// hold and code5 leave inverted and must be listed as ~hold and ~code5 on the instance. d_cosim
// starts every output at zero, so the operating point then sees code 32 and hold as after reset.
module diptune_cal_cosim (
  input  wire [13:0] din,
  output wire [12:0] dout
);

  wire [5:0] code;
  wire       osc_en, kick, comp_en, cal_done, cal_range, cal_fault, hold;

  diptune_cal cal (
    .clk       (din[13]),
    .rst_n     (din[12]),
    .cal_en    (din[11]),
    .comp_out  (din[10]),
    .target    (din[9:0]),
    .code      (code),
    .osc_en    (osc_en),
    .kick      (kick),
    .comp_en   (comp_en),
    .cal_done  (cal_done),
    .cal_range (cal_range),
    .cal_fault (cal_fault),
    .hold      (hold)
  );

  // a reset held low from time zero gives the verilated model no edge, so the
  // outputs are forced to their reset values for as long as rst_n is low
  assign dout = din[12] ? {osc_en, kick, comp_en, cal_done, cal_range, cal_fault,
                           ~hold, ~code[5], code[4:0]}
                        : 13'd0;

endmodule
