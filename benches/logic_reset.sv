// ------------------------------------------------------------
// logic_reset.sv   Unknown controller outputs around reset
// ------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

  // ------------------------------------------------------------
  // Timing
  // ------------------------------------------------------------
  localparam real PERIOD       = 125.0;
  localparam real HALF         = PERIOD / 2.0;
  localparam real QUARTER      = PERIOD / 4.0;
  localparam int  RUN_CLOCKS   = 150;
  localparam int  RESET_CLOCKS = 3;
  localparam int  OUTPUTS      = 15;
  localparam int  REPORT_LIMIT = 40;

  // ------------------------------------------------------------
  // Controller and column
  // ------------------------------------------------------------
  `include "column_harness.svh"

  initial sel = 16'h0001;

  // ------------------------------------------------------------
  // Unknown bits
  // ------------------------------------------------------------
  int unknown_outputs = 0;
  int samples         = 0;

  task automatic count_unknowns(input string what);
    logic [OUTPUTS-1:0] outputs;
    outputs = {pre, share, amp, fb, strobe, sel_rep, row_en, code, trim_done, row_start};
    samples++;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN %0.3f ns: %s, bit %0d of {pre..row_start} is %b", $realtime, what,
                   OUTPUTS - 1 - index, outputs[index]);
      end
  endtask

  // ------------------------------------------------------------
  // Release and assertion phases
  // ------------------------------------------------------------
  // Each release and each assertion lies at its own phase after a
  // rising edge. The assertions fall in a trim share, a precharge, a
  // trim strobe, the edge that ends the trim, a read boundary and a
  // read amplify.
  real release_phases[6] = '{0.0, 1.0, 31.25, 62.5, 93.75, 124.0};
  real assert_phases[6]  = '{93.75, 0.0, 62.5, 1.0, 124.0, 31.25};
  int  assert_clocks[6]  = '{40, 52, 81, 114, 130, 143};
  real reset_delays[7]   = '{0.1, 1.0, 31.25, 62.5, 125.0, 250.0, 375.0};
  real release_delays[2] = '{0.1, 1.0};

  string params_path;
  int    trims_done = 0;

  // Samples at the delays after rst_n falls, or after it rises.
  task automatic sample_after(input bit falling, input string what);
    real elapsed = 0.0;
    int  count   = falling ? $size(reset_delays) : $size(release_delays);
    real delay;
    for (int index = 0; index < count; index++) begin
      delay = falling ? reset_delays[index] : release_delays[index];
      #(delay - elapsed);
      elapsed = delay;
      count_unknowns(what);
    end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      params_path = "tests/cases/model_typical.params";
    model.load_params(params_path);

    // rst_n starts unknown and falls at 1 ns, so the asynchronous reset
    // sees an edge as it would from a power-on reset.
    #(1.0);
    rst_n = 1'b0;
    sample_after(1'b1, "power-up reset");
    repeat (RESET_CLOCKS) @(posedge clk);

    foreach (release_phases[run]) begin
      @(posedge clk);
      #(release_phases[run]);
      rst_n = 1'b1;
      sample_after(1'b0, $sformatf("release %0.2f ns after an edge", release_phases[run]));

      // Quarter-clock samples up to the assertion
      for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
        @(posedge clk);
        if (clock == assert_clocks[run]) begin
          #(assert_phases[run]);
          if (trim_done === 1'b1) trims_done++;
          rst_n = 1'b0;
          sample_after(1'b1,
                       $sformatf("assertion in clock %0d, %0.2f ns after its edge",
                                 clock, assert_phases[run]));
          break;
        end
        for (int quarter = 0; quarter < 4; quarter++) begin
          #(quarter == 0 ? QUARTER / 2.0 : QUARTER);
          count_unknowns($sformatf("clock %0d after release %0d", clock, run));
        end
      end
      repeat (RESET_CLOCKS) @(posedge clk);
    end

    $display("logic_reset: %0d releases, %0d samples of %0d bits, %0d runs past trim_done",
             $size(release_phases), samples, OUTPUTS, trims_done);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
