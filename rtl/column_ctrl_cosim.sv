// ------------------------------------------------------------
// column_ctrl_cosim.sv   Vector ports of column_ctrl for d_cosim
// ------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim lists the leftmost bit of a vector first, so the SPICE
// instance names the lines in the order of these concatenations.
module column_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [14:0] out
);

  column_ctrl control (
      .clk       (in[2]),
      .rst_n     (in[1]),
      .comp_bit  (in[0]),
      .pre       (out[14]),
      .share     (out[13]),
      .amp       (out[12]),
      .fb        (out[11]),
      .strobe    (out[10]),
      .sel_rep   (out[9]),
      .row_en    (out[8]),
      .code      (out[7:2]),
      .trim_done (out[1]),
      .row_start (out[0])
  );

endmodule
