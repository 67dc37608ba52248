// Wrapper that runs the controller inside ngspice through d_cosim and Icarus.
`timescale 1ps / 1ps

// Icarus passes d_cosim only the first 32 bits of a port, so the outputs are
// split in three ports. They are declared from the top bit down, so the
// d_cosim node list reads outs[45] (ready) first and outs[0] (cmp_en) last.
module sar_controller_cosim (
    input  logic [2:0]  ins,        // {dec, rst_n, clk}
    output logic [11:0] result,     // outs[45:34] = {ready, valid, code}
    output logic [26:0] dac,        // outs[33:7] = {dac_n, dac_p, dac_en}
    output logic [6:0]  control     // outs[6:0] = {coarse, hold_rst, refine, purge, rst_top, samp, cmp_en}
);

  sar_controller core (
      .clk     (ins[0]),
      .rst_n   (ins[1]),
      .dec     (ins[2]),
      .cmp_en  (control[0]),
      .samp    (control[1]),
      .rst_top (control[2]),
      .purge   (control[3]),
      .refine  (control[4]),
      .hold_rst(control[5]),
      .coarse  (control[6]),
      .dac_en  (dac[8:0]),
      .dac_p   (dac[17:9]),
      .dac_n   (dac[26:18]),
      .code    (result[9:0]),
      .valid   (result[10]),
      .ready   (result[11])
  );

endmodule
