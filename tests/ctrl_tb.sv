// ------------------------------------------------------------
// ctrl_tb.sv   Self-checking testbench of column_ctrl
// ------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD       = 125.0;
  localparam real HALF         = PERIOD / 2.0;
  localparam int  ROW_CLOCKS   = 16;
  localparam int  TRIM_EDGE    = 2 + 16 + 6 * ROW_CLOCKS;
  localparam real COMPARE_TIME = 40.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp_bit = 1'b0;
  logic       pre, share, amp, fb, strobe, sel_rep, row_en, trim_done, row_start;
  logic [5:0] code;

  int passed = 0;
  int failed = 0;

  int  replica = 0;
  int  rising_edges = 0;
  int  trim_codes[$];
  bit  read_noise = 1'b0;

  real pre_rise, pre_fall, share_rise, share_fall, amp_rise, amp_fall, fb_rise, fb_fall;
  real strobe_rise, strobe_fall, row_start_rise, row_start_last;
  int  overlaps = 0;
  int  off_edge = 0;
  int  close_edges = 0;
  real last_phase_edge = -1.0;
  int  unknowns = 0;
  bit  watch_row_en = 1'b0;
  int  row_en_during_trim = 0;
  int  select_clash = 0;

  column_ctrl dut (
      .clk, .rst_n, .comp_bit,
      .pre, .share, .amp, .fb, .strobe, .sel_rep, .row_en,
      .code, .trim_done, .row_start
  );

  always #(HALF) clk = ~clk;

  // ------------------------------------------------------------
  // Scripted comparator
  // ------------------------------------------------------------
  // bit = 1 when the column (the replica at its own code) is below the
  // DAC level. In read rows it answers at random to show the code holds.
  int strobe_code;

  always @(posedge strobe) begin
    strobe_code = code;
    if (sel_rep) trim_codes.push_back(strobe_code);
    #(COMPARE_TIME);
    if (read_noise && !sel_rep) comp_bit = $urandom_range(0, 1);
    else                        comp_bit = (strobe_code > replica);
  end

  // ------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------
  always @(posedge clk) if (rst_n) rising_edges++;

  always @(posedge pre)       pre_rise       = $realtime;
  always @(negedge pre)       pre_fall       = $realtime;
  always @(posedge share)     share_rise     = $realtime;
  always @(negedge share)     share_fall     = $realtime;
  always @(posedge amp)       amp_rise       = $realtime;
  always @(negedge amp)       amp_fall       = $realtime;
  always @(posedge fb)        fb_rise        = $realtime;
  always @(negedge fb)        fb_fall        = $realtime;
  always @(posedge strobe)    strobe_rise    = $realtime;
  always @(negedge strobe)    strobe_fall    = $realtime;
  always @(posedge row_start) begin
    row_start_last = row_start_rise;
    row_start_rise = $realtime;
  end

  // pre and share rise on a falling clock edge, and share and amp fall on
  // one; pre falls on a rising edge, amp rises on one, and fb moves only
  // on one.
  always @(posedge pre or posedge share) if (clk) off_edge++;
  always @(negedge share or negedge amp) if (clk && rst_n) off_edge++;
  always @(negedge pre or posedge amp or fb) if (!clk && rst_n) off_edge++;

  // fb with amp closes the short across the gain stage, and pre, share
  // and amp exclude each other.
  always @(pre or share or amp or fb) begin
    #0;
    if (pre + share + amp > 1 || (fb && amp)) overlaps++;
  end

  // Neighbouring phase edges at least half a clock apart
  always @(pre or share or amp or fb) if (rst_n) begin
    if (last_phase_edge >= 0.0 && $realtime - last_phase_edge < HALF - 0.01) close_edges++;
    last_phase_edge = $realtime;
  end

  always @(sel_rep or row_en) begin
    #0;
    if (sel_rep && row_en) select_clash++;
  end

  always @(posedge row_en) if (watch_row_en && !trim_done) row_en_during_trim++;

  // Icarus 13 reads $isunknown of a concatenation as 1 even when every
  // bit is known, so an XOR reduction is compared with x instead.
  always @(negedge clk) begin
    if ((^{pre, share, amp, fb, strobe, sel_rep, row_en, code, trim_done, row_start}) === 1'bx)
      unknowns++;
  end

  // ------------------------------------------------------------
  // Helpers
  // ------------------------------------------------------------
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real value, input real target);
    return (value > target - 0.01) && (value < target + 0.01);
  endfunction

  function automatic int expected_trial(input int level, input int read);
    int trial_code = 0;
    for (int position = 5; position >= 5 - read; position--) begin
      if (position < 5 && trial_code > level) trial_code &= ~(1 << (position + 1));
      trial_code |= (1 << position);
    end
    return trial_code;
  endfunction

  task automatic apply_reset();
    @(posedge clk);
    #(30.0);
    rst_n = 1'b0;
    #(PERIOD);
    check({pre, share, amp, fb, strobe, sel_rep, row_en, code, trim_done, row_start} == '0,
          "outputs low and known in reset");
    rising_edges = 0;
    trim_codes.delete();
    rst_n = 1'b1;
  endtask

  task automatic run_trim(input int level, input string name);
    real  done_time;
    real  row_en_time;

    replica = level;
    watch_row_en = 1'b1;
    row_en_during_trim = 0;

    @(posedge trim_done);
    done_time = $realtime;
    check(rising_edges == TRIM_EDGE,
          $sformatf("%s: trim_done on rising edge %0d after release, expected %0d",
                    name, rising_edges, TRIM_EDGE));
    check(!row_en, $sformatf("%s: row_en low as trim_done rises", name));
    check(!sel_rep, $sformatf("%s: sel_rep low with trim_done", name));

    @(posedge row_en);
    row_en_time = $realtime;
    watch_row_en = 1'b0;
    check(near(row_en_time - done_time, HALF),
          $sformatf("%s: row_en %0.1f ns after trim_done", name, row_en_time - done_time));
    check(row_en_during_trim == 0, $sformatf("%s: row_en stayed low in the trim", name));

    check(trim_codes.size() == 6,
          $sformatf("%s: %0d replica reads, expected 6", name, trim_codes.size()));
    for (int index = 0; index < 6 && index < trim_codes.size(); index++)
      check(trim_codes[index] == expected_trial(level, index),
            $sformatf("%s: read %0d at code %0d, expected %0d",
                      name, index, trim_codes[index], expected_trial(level, index)));
    check(code == level, $sformatf("%s: trimmed code %0d, expected %0d", name, code, level));
  endtask

  // ------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------
  int levels[5] = '{0, 1, 37, 62, 63};

  initial begin
    // Power-up reset
    #(200.0);
    check({pre, share, amp, fb, strobe, sel_rep, row_en, code, trim_done, row_start} == '0,
          "outputs low and known at power-up reset");

    // SAR against several replica levels
    foreach (levels[index]) begin
      apply_reset();
      fork
        begin
          @(posedge sel_rep);
          check(rising_edges == 18,
                $sformatf("replica %0d: sel_rep on rising edge %0d after release, expected 18",
                          levels[index], rising_edges));
        end
        run_trim(levels[index], $sformatf("replica %0d", levels[index]));
      join
      repeat (2) @(posedge row_start);
      check(code == levels[index], $sformatf("replica %0d: code held", levels[index]));
    end

    // Phase order and gaps in a read row
    apply_reset();
    run_trim(37, "phases");
    read_noise = 1'b1;
    repeat (4) @(posedge row_start);
    #(1.0);
    check(near(row_start_rise - row_start_last, ROW_CLOCKS * PERIOD),
          $sformatf("row_start period %0.1f ns", row_start_rise - row_start_last));
    check(near(pre_fall - pre_rise, 1.5 * PERIOD),
          $sformatf("pre width %0.1f ns", pre_fall - pre_rise));
    check(near(share_fall - share_rise, 6.0 * PERIOD),
          $sformatf("share width %0.1f ns", share_fall - share_rise));
    check(near(amp_fall - amp_rise, 5.5 * PERIOD),
          $sformatf("amp width %0.1f ns", amp_fall - amp_rise));
    check(near(fb_rise, row_start_rise),
          $sformatf("fb rises %0.1f ns from the row boundary edge", fb_rise - row_start_rise));
    check(near(share_rise - pre_fall, HALF),
          $sformatf("pre to share gap %0.1f ns", share_rise - pre_fall));
    check(near(fb_fall - row_start_last, 9.0 * PERIOD),
          $sformatf("boundary to fb fall %0.1f ns", fb_fall - row_start_last));
    check(near(share_fall - fb_fall, HALF),
          $sformatf("fb to share gap %0.1f ns", share_fall - fb_fall));
    check(near(amp_rise - share_fall, HALF),
          $sformatf("share to amp gap %0.1f ns", amp_rise - share_fall));
    check(near(pre_rise - row_start_last, 1.5 * PERIOD),
          $sformatf("boundary to pre %0.1f ns", pre_rise - row_start_last));
    check(near(strobe_fall - strobe_rise, PERIOD),
          $sformatf("strobe width %0.1f ns", strobe_fall - strobe_rise));
    check(near(amp_fall - strobe_rise, HALF),
          $sformatf("strobe rises %0.1f ns before amp falls", amp_fall - strobe_rise));
    check(near(row_start_rise - amp_fall, HALF),
          $sformatf("amp falls %0.1f ns before the row boundary", row_start_rise - amp_fall));
    check(code == 37, "code held while the comparator reads pixels");
    read_noise = 1'b0;

    // Reset during share of row 5 (DR10)
    apply_reset();
    run_trim(37, "first trim");
    repeat (5) @(posedge row_start);
    @(posedge share);
    repeat (2) @(posedge clk);
    #(41.0);
    check(row_en && share, "row 5 in share before the reset");
    rst_n = 1'b0;
    #(0.001);
    check(!row_en, "row_en falls with rst_n");
    check(!share && !pre && !amp && !fb && !strobe, "phases off with rst_n");
    #(1.5 * PERIOD);
    rising_edges = 0;
    trim_codes.delete();
    rst_n = 1'b1;
    run_trim(37, "trim after reset in row 5");

    // Whole-run monitors
    check(overlaps == 0, $sformatf("%0d phase overlaps", overlaps));
    check(off_edge == 0, $sformatf("%0d phase edges on the wrong clock edge", off_edge));
    check(close_edges == 0, $sformatf("%0d phase edges closer than half a clock", close_edges));
    check(select_clash == 0, $sformatf("%0d times sel_rep and row_en both high", select_clash));
    check(unknowns == 0, $sformatf("%0d unknown outputs", unknowns));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "column_ctrl testbench failed");
    $finish;
  end

  // A missed edge leaves a wait hanging, so the time limit counts as a failure.
  initial begin
    #(400_000.0);
    failed++;
    $display("FAIL %0.1f ns: time limit reached", $realtime);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "column_ctrl testbench timed out");
  end

endmodule
