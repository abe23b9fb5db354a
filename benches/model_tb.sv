// ------------------------------------------------------------
// model_tb.sv   Column model read of the 16-pixel pattern
// ------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

  localparam real HALF      = 62.5;
  localparam real RIDGE_FF  = 43.0;
  localparam real VALLEY_FF = 0.1;

  `include "column_harness.svh"

  initial begin
    sel   = '0;
    rst_n = 1'b0;
  end

  // ------------------------------------------------------------
  // Pattern of the transistor swing run: ridge, valley, ridge,
  // valley, then valleys
  // ------------------------------------------------------------
  logic [15:0] ridges = 16'b0000_0000_0000_0101;

  string params;
  real   levels [0:15];
  real   replica_v;
  int    pixel;
  int    errors;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_tb: no +params=FILE");
    model.load_params(params);
    for (int i = 0; i < 16; i++) model.finger_ff[i] = ridges[i] ? RIDGE_FF : VALLEY_FF;
  end

  // ------------------------------------------------------------
  // Reset after 1 us, selects changed in each boundary clock
  // ------------------------------------------------------------
  initial begin
    #1000 rst_n = 1'b1;
  end

  initial pixel = 0;

  // The bit of a row is taken in the boundary clock that follows its
  // strobe, before the select moves on.
  always @(posedge clk) begin
    #1;
    if (row_start && trim_done) begin
      for (int i = 0; i < 16; i++)
        if (row_en && sel[i] && comp_bit !== ridges[i]) begin
          errors++;
          $display("bit_error pixel %0d: read %b", i, comp_bit);
        end
      #9;
      sel = (pixel < 16) ? (16'b1 << pixel) : '0;
      pixel++;
    end
  end

  // ------------------------------------------------------------
  // Levels at each strobe
  // ------------------------------------------------------------
  always @(posedge strobe) begin
    #1;
    if (sel_rep) replica_v = model.column_v;
    for (int i = 0; i < 16; i++)
      if (row_en && sel[i]) levels[i] = model.column_v;
  end

  initial begin
    errors = 0;
    wait (pixel == 17);
    $display("bit_errors = %0d", errors);
    for (int i = 0; i < 16; i++) begin
      $display("pixel%0d_v = %.6f", i, levels[i]);
    end
    $display("replica_v = %.6f", replica_v);
    $display("trim_code = %0d", code);
    $display("threshold_v = %.6f", model.dac_level_v(code));
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "model_tb: the pattern read did not finish in 200 us");
  end

endmodule
