// ------------------------------------------------------------
// column_ctrl.sv   Row sequencer and threshold trim search
// ------------------------------------------------------------
`timescale 1ns / 1ps

module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_bit,
    output logic       pre,
    output logic       share,
    output logic       amp,
    output logic       fb,
    output logic       strobe,
    output logic       sel_rep,
    output logic       row_en,
    output logic [5:0] code,
    output logic       trim_done,
    output logic       row_start
);

  // ------------------------------------------------------------
  // Row slots and states
  // ------------------------------------------------------------
  localparam logic [3:0] SLOT_BOUNDARY    = 4'd0;
  localparam logic [3:0] SLOT_PRE_FIRST   = 4'd1;
  localparam logic [3:0] SLOT_SHARE_FIRST = 4'd3;
  localparam logic [3:0] SLOT_FB_OPEN     = 4'd9;
  localparam logic [3:0] SLOT_AMP_FIRST   = 4'd10;
  localparam logic [3:0] SLOT_LAST        = 4'd15;

  // Bit 0 is sel_rep and bit 1 is trim_done, so both leave a flop directly.
  localparam logic [1:0] STATE_BIAS = 2'b00;
  localparam logic [1:0] STATE_TRIM = 2'b01;
  localparam logic [1:0] STATE_READ = 2'b10;

  logic [1:0] reset_sync;
  logic       run_n;
  logic [3:0] slot;
  logic [3:0] slot_next;
  logic [1:0] state;
  logic [1:0] state_next;
  logic [5:0] trial;
  logic       trial_last;
  logic       rows_on;

  logic       pre_window,   pre_delayed;
  logic       share_window, share_delayed;
  logic       fb_window;
  logic       amp_window,   amp_delayed;

  // ------------------------------------------------------------
  // Reset synchroniser
  // ------------------------------------------------------------
  // Assertion is asynchronous and release waits two clocks, so the
  // trim always starts on a known edge after rst_n rises.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // ------------------------------------------------------------
  // Slot counter and state
  // ------------------------------------------------------------
  assign slot_next  = slot + 4'd1;
  assign trial_last = trial[0];

  always_comb begin
    state_next = state;
    if (slot == SLOT_LAST) begin
      case (state)
        STATE_BIAS: state_next = STATE_TRIM;
        STATE_TRIM: if (trial_last) state_next = STATE_READ;
        default:    state_next = state;
      endcase
    end
  end

  assign rows_on = (state_next != STATE_BIAS);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      slot  <= SLOT_BOUNDARY;
      state <= STATE_BIAS;
    end else begin
      slot  <= slot_next;
      state <= state_next;
    end
  end

  // ------------------------------------------------------------
  // Successive approximation
  // ------------------------------------------------------------
  // The decision of a replica read is taken on the row edge that
  // follows its strobe. comp_bit = 0 means the replica is above the
  // DAC level, so the trial bit is kept.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      trial <= 6'b000000;
      code  <= 6'b000000;
    end else if (slot == SLOT_LAST) begin
      if (state == STATE_BIAS) begin
        trial <= 6'b100000;
        code  <= 6'b100000;
      end else if (state == STATE_TRIM) begin
        trial <= trial >> 1;
        code  <= (comp_bit ? (code & ~trial) : code) | (trial >> 1);
      end
    end
  end

  // ------------------------------------------------------------
  // Phase windows, rising edge
  // ------------------------------------------------------------
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      row_start    <= 1'b0;
      pre_window   <= 1'b0;
      share_window <= 1'b0;
      fb_window    <= 1'b0;
      amp_window   <= 1'b0;
      strobe       <= 1'b0;
    end else begin
      row_start    <= rows_on && (slot_next == SLOT_BOUNDARY);
      pre_window   <= rows_on && (slot_next >= SLOT_PRE_FIRST)
                              && (slot_next <  SLOT_SHARE_FIRST);
      share_window <= rows_on && (slot_next >= SLOT_SHARE_FIRST)
                              && (slot_next <  SLOT_FB_OPEN);
      fb_window    <= rows_on && (slot_next <  SLOT_FB_OPEN);
      amp_window   <= rows_on && (slot_next >= SLOT_AMP_FIRST)
                              && (slot_next <  SLOT_LAST);
      strobe       <= rows_on && (slot_next == SLOT_LAST);
    end
  end

  // ------------------------------------------------------------
  // Delayed copies, falling edge
  // ------------------------------------------------------------
  // pre is the AND of its window and the window's copy taken half a clock
  // later, so it rises on a falling edge and falls on a rising edge.
  // share is the copy alone and falls on the falling edge in slot 9,
  // between fb and amp. amp is the OR of its window (slots 10 to 14) and
  // that window's copy, so it rises on the edge that starts slot 10 and
  // falls half a clock after the strobe rises. fb is its window alone and
  // closes the short on the edge that starts the next row, before a new
  // select can arrive, so a pixel never starts its row with the short
  // open. Every line is a flop, or an AND or OR of a flop and its own
  // half-clock copy, so none can glitch. row_en follows trim_done half a
  // clock late, after sel_rep has fallen.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      pre_delayed   <= 1'b0;
      share_delayed <= 1'b0;
      amp_delayed   <= 1'b0;
      row_en        <= 1'b0;
    end else begin
      pre_delayed   <= pre_window;
      share_delayed <= share_window;
      amp_delayed   <= amp_window;
      row_en        <= trim_done;
    end
  end

  // ------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------
  assign pre       = pre_window & pre_delayed;
  assign share     = share_delayed;
  assign fb        = fb_window;
  assign amp       = amp_window | amp_delayed;
  assign sel_rep   = state[0];
  assign trim_done = state[1];

endmodule
