// ------------------------------------------------------------
// array_tb.sv   Fingerprint array read through one modelled column
// ------------------------------------------------------------
`timescale 1ns / 1ps

module array_tb;

  // ------------------------------------------------------------
  // Timing and array
  // ------------------------------------------------------------
  localparam real PERIOD       = 125.0;
  localparam real HALF         = PERIOD / 2.0;
  localparam real EARLY        = PERIOD / 4.0;
  localparam real SELECT_DELAY = 40.0;
  localparam int  PIXELS       = 16;
  localparam int  MAX_PIXELS   = 160 * 192;
  localparam int  REPLICA      = 16;
  localparam real RIDGE_FF     = 43.0;
  localparam real VALLEY_FF    = 0.1;
  localparam int  SEED         = 20251;

  // ------------------------------------------------------------
  // Controller and column
  // ------------------------------------------------------------
  `include "column_harness.svh"

  initial sel = '0;

  // ------------------------------------------------------------
  // Pattern and image
  // ------------------------------------------------------------
  bit    pattern [0:MAX_PIXELS-1];
  bit    image   [0:MAX_PIXELS-1];
  real   offset_v[0:MAX_PIXELS-1];
  int    columns, rows, count;

  task automatic read_pattern(input string path);
    int    file, scanned, row;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "array_tb: no pattern file %s", path);
    columns = 0;
    row     = 0;
    while (!$feof(file)) begin
      line = "";
      scanned = $fgets(line, file);
      if (scanned == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (columns == 0) begin
        if ($sscanf(line, "%d %d", columns, rows) != 2 || columns * rows > MAX_PIXELS
            || columns % PIXELS != 0)
          $fatal(1, "array_tb: %s: bad size line '%s'", path, line);
      end else begin
        if (row >= rows || line.len() < columns)
          $fatal(1, "array_tb: %s: row %0d is not %0d pixels", path, row, columns);
        for (int column = 0; column < columns; column++) begin
          if (line[column] != "0" && line[column] != "1")
            $fatal(1, "array_tb: %s: row %0d holds '%s'", path, row, line);
          pattern[row * columns + column] = (line[column] == "1");
        end
        row++;
      end
    end
    $fclose(file);
    if (columns == 0 || row != rows)
      $fatal(1, "array_tb: %s holds %0d of %0d rows", path, row, rows);
    count = columns * rows;
  endtask

  task automatic write_image(input string path, input real sigma_mv);
    int file;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "array_tb: cannot write %s", path);
    $fdisplay(file, "# read by array_tb, code %0d, offset sigma %0.1f mV", code, sigma_mv);
    $fdisplay(file, "%0d %0d", columns, rows);
    for (int row = 0; row < rows; row++) begin
      for (int column = 0; column < columns; column++)
        $fwrite(file, "%0d", image[row * columns + column]);
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  // ------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------
  // Pixel p is read in row p after the trim. Every 16 rows the next 16
  // pixels' fingers and offsets are loaded into the column, and bit is
  // sampled in the boundary clock of the row after the read.
  string params_path, pattern_path, image_path;
  real   sigma_mv;
  int    seed;
  int    pixel_errors  = 0;
  int    ridges_missed = 0;
  int    valleys_missed = 0;

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      params_path = "tests/cases/model_typical.params";
    if (!$value$plusargs("pattern=%s", pattern_path))
      pattern_path = "build/array/pattern.txt";
    if (!$value$plusargs("image=%s", image_path))
      image_path = "build/array/image.txt";
    if (!$value$plusargs("sigma_mv=%f", sigma_mv))
      sigma_mv = 7.0;
    model.load_params(params_path);
    read_pattern(pattern_path);

    // Offsets in microvolts, replica first
    seed = SEED;
    model.offset_v[REPLICA] = 1.0e-6 * $dist_normal(seed, 0, $rtoi(1000.0 * sigma_mv));
    for (int pixel = 0; pixel < count; pixel++)
      offset_v[pixel] = 1.0e-6 * $dist_normal(seed, 0, $rtoi(1000.0 * sigma_mv));

    // Reset and trim
    #(1.0);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(SELECT_DELAY);
    rst_n = 1'b1;
    @(posedge trim_done);

    for (int row = 0; row <= count; row++) begin
      if (row > 0) @(posedge row_start);
      #(EARLY);
      if (row > 0) begin
        image[row - 1] = comp_bit;
        if (comp_bit !== pattern[row - 1]) begin
          pixel_errors++;
          if (pattern[row - 1]) ridges_missed++;
          else                  valleys_missed++;
        end
      end
      if (row < count && row % PIXELS == 0)
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
          model.finger_ff[pixel] = pattern[row + pixel] ? RIDGE_FF : VALLEY_FF;
          model.offset_v[pixel]  = offset_v[row + pixel];
        end
      #(SELECT_DELAY - EARLY);
      sel = (row < count) ? 16'(1 << (row % PIXELS)) : '0;
    end

    write_image(image_path, sigma_mv);
    $display("array_tb: %0d x %0d pixels, offset sigma %0.1f mV, %0d ridges and %0d valleys missed",
             columns, rows, sigma_mv, ridges_missed, valleys_missed);
    $display("code = %0d", code);
    $display("pixel_errors = %0d", pixel_errors);
    $finish;
  end

endmodule
