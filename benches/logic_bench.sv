// ------------------------------------------------------------
// logic_bench.sv   Trim logic on the column model, self-checking
// ------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

  // ------------------------------------------------------------
  // Timing and levels
  // ------------------------------------------------------------
  localparam real PERIOD       = 125.0;
  localparam real HALF         = PERIOD / 2.0;
  localparam real EARLY        = PERIOD / 4.0;
  localparam real LATE         = 3.0 * PERIOD / 4.0;
  localparam real SELECT_DELAY = 40.0;
  localparam real RESET_DELAY  = 40.0;
  localparam real TOLERANCE    = 0.001;
  localparam real TIME_LIMIT   = 5.0e6;

  localparam int  ROW_CLOCKS   = 16;
  localparam int  TRIM_READS   = 6;
  localparam int  SYNC_EDGES   = 2;
  localparam int  BIAS_CLOCKS  = 16;
  localparam int  FIRST_ROW    = SYNC_EDGES + BIAS_CLOCKS;
  localparam int  TRIM_DONE    = FIRST_ROW + TRIM_READS * ROW_CLOCKS;
  localparam int  RESET_CLOCKS = 2;
  localparam int  HELD_ROWS    = 2;
  localparam int  PIXELS       = 16;
  localparam int  NONE         = -1;
  localparam int  REPLICA      = 16;
  localparam int  REPORT_LIMIT = 60;

  localparam real RIDGE_FF     = 43.0;
  localparam real VALLEY_FF    = 0.1;
  localparam real STEP_V       = 100e-6;
  localparam real BEYOND_V     = 50e-3;

  localparam logic [15:0] PATTERN = 16'b1100_1010_0111_0001;

  // ------------------------------------------------------------
  // Controller and column
  // ------------------------------------------------------------
  `include "column_harness.svh"

  initial sel = '0;

  // ------------------------------------------------------------
  // Check accounting
  // ------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real value, input real target);
    return (value > target - TOLERANCE) && (value < target + TOLERANCE);
  endfunction

  function automatic string line_name(input int index);
    case (index)
      0:       return "row_en";
      1:       return "trim_done";
      2:       return "sel_rep";
      3:       return "strobe";
      4:       return "amp";
      5:       return "fb";
      6:       return "share";
      7:       return "pre";
      default: return "row_start";
    endcase
  endfunction

  // ------------------------------------------------------------
  // Reference search
  // ------------------------------------------------------------
  // The comparator answers 1 while the column lies below the DAC level
  // plus its offset, so the trim must end on the largest code whose
  // level plus offset is not above the replica level, or on code 0.
  function automatic int reference_code(input real level);
    int result = 0;
    for (int k = 0; k < 64; k++)
      if (!(level < model.dac_level_v(k[5:0]) + model.cmp_offset_v)) result = k;
    return result;
  endfunction

  // Code on the DAC during replica read j: the upper j bits of the
  // final code with the trial bit below them set.
  function automatic logic [5:0] trial_code(input int final_code, input int read);
    int kept_mask = (64 - (64 >> read)) & 63;
    return 6'((final_code & kept_mask) | (32 >> read));
  endfunction

  // ------------------------------------------------------------
  // Run state
  // ------------------------------------------------------------
  logic  watching      = 1'b0;
  int    edge_number   = 0;
  string run_name      = "power-up";
  int    expected_code = 0;
  logic  code_known    = 1'b0;
  real   replica_level = 0.0;
  real   edge_time     = 0.0;

  // Waits for the given instant of clock n. An instant already past is
  // a fault in the sequence below, not in the design.
  task automatic at_clock(input int number, input real offset);
    wait (edge_number >= number);
    if (edge_number != number || $realtime > edge_time + offset)
      $fatal(1, "logic_bench: sequence late for clock %0d", number);
    #(edge_time + offset - $realtime);
  endtask

  // ------------------------------------------------------------
  // Clock-by-clock windows
  // ------------------------------------------------------------
  // Clock n starts on rising edge n after the release. Every line is
  // sampled once in the high half and once in the low half of it.
  task automatic check_clock(input int number, input bit late);
    int          slot, row;
    logic [8:0]  expected, actual;
    logic [5:0]  code_expected;
    int          active_expected;

    if (number < FIRST_ROW) begin
      expected        = '0;
      code_expected   = 6'd0;
      active_expected = NONE;
    end else begin
      slot = (number - FIRST_ROW) % ROW_CLOCKS;
      row  = (number - FIRST_ROW) / ROW_CLOCKS;
      expected[8] = (slot == 0);
      expected[7] = late ? (slot >= 1 && slot <= 2) : (slot == 2);
      expected[6] = late ? (slot >= 3 && slot <= 8) : (slot >= 4 && slot <= 9);
      expected[5] = (slot <= 8);
      expected[4] = late ? (slot >= 10 && slot <= 14) : (slot >= 10);
      expected[3] = (slot == 15);
      expected[2] = (row < TRIM_READS);
      expected[1] = (row >= TRIM_READS);
      expected[0] = late ? (row >= TRIM_READS) : (number > TRIM_DONE);
      if (row < TRIM_READS) begin
        code_expected   = trial_code(expected_code, row);
        active_expected = REPLICA;
      end else begin
        code_expected   = 6'(expected_code);
        active_expected = NONE;
        if (row_en)
          for (int pixel = PIXELS - 1; pixel >= 0; pixel--)
            if (sel[pixel]) active_expected = pixel;
      end
      if (row >= 1 && !code_known)
        check(1'b0, $sformatf("%s: no replica level seen by clock %0d", run_name, number));
    end

    actual = {row_start, pre, share, fb, amp, strobe, sel_rep, trim_done, row_en};
    for (int index = 8; index >= 0; index--)
      check(actual[index] === expected[index],
            $sformatf("%s: clock %0d %s half, %s is %b, expected %b", run_name, number,
                      late ? "low" : "high", line_name(index), actual[index], expected[index]));
    check(code === code_expected,
          $sformatf("%s: clock %0d %s half, code %0d, expected %0d", run_name, number,
                    late ? "low" : "high", code, code_expected));
    check(model.active == active_expected,
          $sformatf("%s: clock %0d, column selects %0d, expected %0d", run_name, number,
                    model.active, active_expected));
  endtask

  always @(posedge clk) if (watching) begin
    edge_number++;
    edge_time = $realtime;
    #(EARLY);
    if (watching) check_clock(edge_number, 1'b0);
    #(LATE - EARLY);
    if (watching) check_clock(edge_number, 1'b1);
  end

  // ------------------------------------------------------------
  // Edge placement
  // ------------------------------------------------------------
  // Each phase edge is checked against its own clock edge and against
  // the phase edge before it in the row.
  real clock_rise_time = 0.0;
  real clock_fall_time = 0.0;
  real fb_rise_time    = -1.0;
  real pre_fall_time   = -1.0;
  real share_rise_time = -1.0;
  real fb_fall_time    = -1.0;
  real share_fall_time = -1.0;
  real amp_rise_time   = -1.0;
  real amp_fall_time   = -1.0;
  real phase_edge_time = -1.0;

  always @(posedge clk) clock_rise_time = $realtime;
  always @(negedge clk) clock_fall_time = $realtime;

  task automatic on_rising_edge(input string what);
    check(near($realtime, clock_rise_time),
          $sformatf("%s: %s off the rising clock edge", run_name, what));
  endtask

  task automatic on_falling_edge(input string what);
    check(near($realtime, clock_fall_time),
          $sformatf("%s: %s off the falling clock edge", run_name, what));
  endtask

  task automatic gap(input real from_time, input real expected, input string what);
    if (from_time >= 0.0)
      check(near($realtime - from_time, expected),
            $sformatf("%s: %s %0.3f ns, expected %0.3f ns", run_name, what,
                      $realtime - from_time, expected));
  endtask

  // No two phase edges, of one line or of two, come closer than half
  // a clock.
  always @(pre or share or fb or amp) if (watching) begin
    if (phase_edge_time >= 0.0)
      check($realtime - phase_edge_time > HALF - TOLERANCE,
            $sformatf("%s: phase edges %0.3f ns apart", run_name,
                      $realtime - phase_edge_time));
    phase_edge_time = $realtime;
  end

  always @(posedge fb) if (watching) begin
    on_rising_edge("fb rises");
    gap(amp_fall_time, HALF, "amp to fb");
    fb_rise_time = $realtime;
  end

  always @(posedge pre) if (watching) begin
    on_falling_edge("pre rises");
    gap(amp_fall_time, 2.0 * PERIOD, "amp fall to pre");
    gap(fb_rise_time, 1.5 * PERIOD, "fb to pre");
  end

  always @(negedge pre) if (watching) begin
    on_rising_edge("pre falls");
    pre_fall_time = $realtime;
  end

  always @(posedge share) if (watching) begin
    on_falling_edge("share rises");
    gap(pre_fall_time, HALF, "pre to share");
    share_rise_time = $realtime;
  end

  always @(negedge fb) if (watching) begin
    on_rising_edge("fb falls");
    gap(share_rise_time, 5.5 * PERIOD, "share rise to fb fall");
    fb_fall_time = $realtime;
  end

  always @(negedge share) if (watching) begin
    on_falling_edge("share falls");
    gap(fb_fall_time, HALF, "fb to share");
    share_fall_time = $realtime;
  end

  always @(posedge amp) if (watching) begin
    on_rising_edge("amp rises");
    gap(share_fall_time, HALF, "share to amp");
    amp_rise_time = $realtime;
  end

  always @(negedge amp) if (watching) begin
    on_falling_edge("amp falls");
    gap(amp_rise_time, 5.5 * PERIOD, "amp width");
    amp_fall_time = $realtime;
  end

  always @(strobe)    if (watching) on_rising_edge("strobe edge");
  always @(row_start) if (watching) on_rising_edge("row_start edge");
  always @(sel_rep)   if (watching) on_rising_edge("sel_rep edge");

  always @(posedge trim_done) if (watching)
    check(edge_number == TRIM_DONE && near($realtime, clock_rise_time),
          $sformatf("%s: trim_done rises in clock %0d, expected on rising edge %0d",
                    run_name, edge_number, TRIM_DONE));

  always @(posedge row_en) if (watching)
    check(edge_number == TRIM_DONE && near($realtime, clock_fall_time),
          $sformatf("%s: row_en rises in clock %0d, expected on the falling edge of clock %0d",
                    run_name, edge_number, TRIM_DONE));

  // ------------------------------------------------------------
  // Bit and select timing
  // ------------------------------------------------------------
  always @(comp_bit) if (watching)
    check(strobe === 1'b1,
          $sformatf("%s: comp_bit moved outside the strobe clock", run_name));

  always @(sel) if (watching)
    check(row_start === 1'b1,
          $sformatf("%s: sel changed outside the boundary clock", run_name));

  // ------------------------------------------------------------
  // Replica level seen by the comparator
  // ------------------------------------------------------------
  always @(posedge strobe) if (watching && sel_rep) begin
    #(1.0);
    if (!code_known) begin
      replica_level = model.column_v;
      expected_code = reference_code(replica_level);
      code_known    = 1'b1;
    end else begin
      check(near(1000.0 * model.column_v, 1000.0 * replica_level),
            $sformatf("%s: replica read at %0.4f V, first read %0.4f V", run_name,
                      model.column_v, replica_level));
    end
  end

  // ------------------------------------------------------------
  // Reset and trim
  // ------------------------------------------------------------
  task automatic check_reset_outputs(input string what);
    logic [14:0] outputs;
    outputs = {pre, share, amp, fb, strobe, sel_rep, row_en, code, trim_done, row_start};
    for (int index = 0; index < 15; index++)
      check(outputs[index] === 1'b0,
            $sformatf("%s: output bit %0d of {pre..row_start} is %b in reset", what, 14 - index,
                      outputs[index]));
    check(model.active == NONE,
          $sformatf("%s: column selects %0d in reset", what, model.active));
  endtask

  // Outputs are sampled a tenth of a nanosecond after rst_n falls and
  // then every quarter clock while it is held.
  task automatic hold_reset(input string what);
    watching = 1'b0;
    rst_n    = 1'b0;
    #(0.1);
    check_reset_outputs(what);
    repeat (4 * RESET_CLOCKS) begin
      #(PERIOD / 4.0);
      check_reset_outputs(what);
    end
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(RESET_DELAY);
    fb_rise_time    = -1.0;
    pre_fall_time   = -1.0;
    share_rise_time = -1.0;
    fb_fall_time    = -1.0;
    share_fall_time = -1.0;
    amp_rise_time   = -1.0;
    amp_fall_time   = -1.0;
    phase_edge_time = -1.0;
    edge_number     = 0;
    watching        = 1'b1;
    rst_n           = 1'b1;
  endtask

  task automatic start_trim(input real level, input bit forced, input string what);
    run_name               = what;
    model.replica_forced   = forced;
    model.replica_forced_v = level;
    code_known             = forced;
    if (forced) begin
      replica_level = level;
      expected_code = reference_code(level);
    end
    release_reset();
  endtask

  task automatic finish_trim();
    at_clock(TRIM_DONE, EARLY);
    check(code_known && trim_done === 1'b1 && code === 6'(expected_code),
          $sformatf("%s: code %0d held at the end of the trim, reference %0d", run_name,
                    code, expected_code));
    $display("trim  %-58s %7.4f V  code %2d  reference %2d", run_name, replica_level, code,
             expected_code);
  endtask

  task automatic forced_trim(input real level, input string what);
    hold_reset(what);
    start_trim(level, 1'b1, what);
    finish_trim();
    at_clock(TRIM_DONE + HELD_ROWS * ROW_CLOCKS, RESET_DELAY);
  endtask

  // ------------------------------------------------------------
  // Pattern reads
  // ------------------------------------------------------------
  // Read row r selects pixel r mod 16 in its boundary clock, and bit
  // is sampled in the boundary clock of row r + 1. Each pass of 16
  // rows loads its own pattern into the fingers first.
  task automatic load_fingers(input logic [15:0] pattern);
    for (int pixel = 0; pixel < PIXELS; pixel++)
      model.finger_ff[pixel] = pattern[pixel] ? RIDGE_FF : VALLEY_FF;
  endtask

  task automatic read_rows(input int first_row, input int count, input logic [15:0] pattern);
    logic [15:0] loaded;
    int          pixel;

    for (int row = first_row; row <= first_row + count; row++) begin
      at_clock(TRIM_DONE + row * ROW_CLOCKS, EARLY);
      if (row > first_row) begin
        pixel = (row - 1) % PIXELS;
        check(comp_bit === loaded[pixel],
              $sformatf("%s: read row %0d, pixel %0d, bit %b, pattern %s", run_name, row - 1,
                        pixel, comp_bit, loaded[pixel] ? "ridge" : "valley"));
      end
      if (row < first_row + count && (row - first_row) % PIXELS == 0) begin
        loaded  = ((row - first_row) / PIXELS) % 2 ? ~pattern : pattern;
        load_fingers(loaded);
      end
      #(SELECT_DELAY - EARLY);
      sel = (row < first_row + count) ? 16'(1 << (row % PIXELS)) : '0;
    end
  endtask

  // ------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------
  int    boundary_codes[7] = '{0, 1, 21, 31, 32, 62, 63};
  string params_path;
  real   level, offset;
  int    held_code;
  int    reset_row;
  int    k;

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      params_path = "tests/cases/model_typical.params";
    model.load_params(params_path);
    offset = model.cmp_offset_v;

    // Power-up reset
    #(1.0);
    hold_reset("power-up reset");

    // Trim at both ends of the DAC range
    forced_trim(0.0, "replica at 0 V");
    forced_trim(model.dac_level_v(6'd0) - BEYOND_V, "replica 50 mV below code 0");
    forced_trim(model.dac_level_v(6'd63) + offset + BEYOND_V, "replica 50 mV above code 63");
    forced_trim(model.vdd_v, "replica at VDD");

    // Trim on and around code boundaries
    foreach (boundary_codes[index]) begin
      k     = boundary_codes[index];
      level = model.dac_level_v(k[5:0]);
      forced_trim(level - STEP_V, $sformatf("replica 0.1 mV below code %0d", k));
      forced_trim(level,          $sformatf("replica at code %0d", k));
      forced_trim(level + STEP_V, $sformatf("replica 0.1 mV above code %0d", k));
      forced_trim(level + offset - STEP_V,
                  $sformatf("replica 0.1 mV below the switching point of code %0d", k));
      forced_trim(level + offset, $sformatf("replica at the switching point of code %0d", k));
      forced_trim(level + offset + STEP_V,
                  $sformatf("replica 0.1 mV above the switching point of code %0d", k));
      if (k < 63)
        forced_trim((level + model.dac_level_v(6'(k + 1))) / 2.0,
                    $sformatf("replica between codes %0d and %0d", k, k + 1));
    end

    // Own replica, then the pattern and its complement
    hold_reset("reset before the pattern");
    load_fingers(PATTERN);
    start_trim(0.0, 1'b0, "pattern");
    finish_trim();
    read_rows(0, 2 * PIXELS, PATTERN);
    held_code = code;

    // Reset in share of a read row with pixel 5 selected
    reset_row = 2 * PIXELS + 1;
    at_clock(TRIM_DONE + reset_row * ROW_CLOCKS, SELECT_DELAY);
    sel = 16'(1 << 5);
    at_clock(TRIM_DONE + reset_row * ROW_CLOCKS + 5, EARLY);
    check(share === 1'b1 && row_en === 1'b1 && model.active == 5,
          "reset in share: pixel 5 in share before rst_n falls");
    hold_reset("reset in share");
    start_trim(0.0, 1'b0, "trim after the reset in share");
    finish_trim();
    check(code === 6'(held_code),
          $sformatf("trim after the reset in share: code %0d, before the reset %0d",
                    code, held_code));
    read_rows(0, PIXELS, ~PATTERN);

    $display("logic_bench: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // The sequence waits on its own edge count, so this limit is reached
  // only by a fault of the bench.
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "logic_bench: time limit reached");
  end

endmodule
