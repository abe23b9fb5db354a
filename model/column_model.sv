// ------------------------------------------------------------
// column_model.sv   Timed real-number model of the column
// ------------------------------------------------------------
`timescale 1ns / 1ps

module column_model (
    input  logic        pre,
    input  logic        share,
    input  logic        amp,
    input  logic        fb,
    input  logic        strobe,
    input  logic        sel_rep,
    input  logic        row_en,
    input  logic [5:0]  code,
    input  logic [15:0] sel,
    output logic        comp_bit
);

  // ------------------------------------------------------------
  // Parameters, from block simulations at one corner
  // ------------------------------------------------------------
  localparam int REPLICA = 16;
  localparam int NONE    = -1;
  localparam int COUNT   = 20;

  real vdd_v;
  real vpre_v, vx_v, vr_v;
  real cx_ff, cg_ff, crep_ff;
  real gain, os_v;
  real tau_pre_ns, tau_share_ns, tau_amp_ns;
  real cmp_offset_v, cmp_delay_ns;
  real dac_error_v [0:4];
  real bias_ns;

  // DAC codes at which the block simulation measures the error
  int dac_codes [0:4];

  // ------------------------------------------------------------
  // Bench inputs
  // ------------------------------------------------------------
  // finger capacitance on each plate, and each pixel's own output
  // offset for mismatch runs (index 16 is the replica)
  real finger_ff [0:15];
  real offset_v  [0:16];

  // a replica level placed by a testbench in place of its own
  logic replica_forced;
  real  replica_forced_v;

  // ------------------------------------------------------------
  // State
  // ------------------------------------------------------------
  real plate_v  [0:16];
  real start_v;
  real target_v;
  real phase_start_ns;
  real sampled_v;
  logic sampled;
  real column_v;
  real threshold_v;
  int  active;
  logic loaded;

  initial begin
    loaded         = 1'b0;
    active         = NONE;
    replica_forced = 1'b0;
    comp_bit       = 1'b0;
    dac_codes      = '{0, 16, 32, 48, 63};
    column_v       = 0.0;
    threshold_v    = 0.0;
    sampled        = 1'b0;
    sampled_v      = 0.0;
    for (int i = 0; i < 16; i++) finger_ff[i] = 0.1;
    for (int i = 0; i <= 16; i++) begin
      offset_v[i] = 0.0;
      plate_v[i]  = 0.0;
    end
  end

  // ------------------------------------------------------------
  // Parameter file, one "name value" pair a line, # for comments
  // ------------------------------------------------------------
  task automatic load_params(input string path);
    int    file, count;
    string line;
    logic [8*16-1:0] name;
    real   value;
    logic [COUNT-1:0] seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: no parameter file %s", path);
    seen = '0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "column_model: %s: unreadable line '%s'", path, line);
      case (name)
        "vdd_v":          begin vdd_v          = value; seen[0]  = 1'b1; end
        "vpre_v":         begin vpre_v         = value; seen[1]  = 1'b1; end
        "vx_v":           begin vx_v           = value; seen[2]  = 1'b1; end
        "vr_v":           begin vr_v           = value; seen[3]  = 1'b1; end
        "cx_ff":          begin cx_ff          = value; seen[4]  = 1'b1; end
        "cg_ff":          begin cg_ff          = value; seen[5]  = 1'b1; end
        "crep_ff":        begin crep_ff        = value; seen[6]  = 1'b1; end
        "gain":           begin gain           = value; seen[7]  = 1'b1; end
        "os_v":           begin os_v           = value; seen[8]  = 1'b1; end
        "tau_pre_ns":     begin tau_pre_ns     = value; seen[9]  = 1'b1; end
        "tau_share_ns":   begin tau_share_ns   = value; seen[10] = 1'b1; end
        "tau_amp_ns":     begin tau_amp_ns     = value; seen[11] = 1'b1; end
        "cmp_offset_v":   begin cmp_offset_v   = value; seen[12] = 1'b1; end
        "cmp_delay_ns":   begin cmp_delay_ns   = value; seen[13] = 1'b1; end
        "dac_error0_v":   begin dac_error_v[0] = value; seen[14] = 1'b1; end
        "dac_error16_v":  begin dac_error_v[1] = value; seen[15] = 1'b1; end
        "dac_error32_v":  begin dac_error_v[2] = value; seen[16] = 1'b1; end
        "dac_error48_v":  begin dac_error_v[3] = value; seen[17] = 1'b1; end
        "dac_error63_v":  begin dac_error_v[4] = value; seen[18] = 1'b1; end
        "bias_ns":        begin bias_ns        = value; seen[19] = 1'b1; end
        default: $fatal(1, "column_model: %s: unknown parameter %s", path, name);
      endcase
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "column_model: %s lacks parameters (found %b)", path, seen);
    if (cx_ff <= 0.0 || gain <= 0.0 || tau_share_ns <= 0.0 || tau_amp_ns <= 0.0 || tau_pre_ns <= 0.0)
      $fatal(1, "column_model: %s holds a capacitance, gain or time constant that is not positive", path);
    loaded = 1'b1;
  endtask

  // ------------------------------------------------------------
  // Equations
  // ------------------------------------------------------------
  function automatic logic biased();
    return $realtime >= bias_ns;
  endfunction

  function automatic real plate_capacitance_ff(input int index);
    return (index == REPLICA) ? crep_ff + cg_ff : finger_ff[index] + cg_ff;
  endfunction

  // V_share = V_x + (V_P0 - V_x) C_P / (C_P + C_X)
  function automatic real share_level_v(input int index, input real from_v);
    real cp;
    cp = plate_capacitance_ff(index);
    return vx_v + (from_v - vx_v) * cp / (cp + cx_ff);
  endfunction

  // O = V_share + V_os + G (V_r - V_share)
  function automatic real amplified_level_v(input int index, input real share_v);
    return share_v + os_v + offset_v[index] + gain * (vr_v - share_v);
  endfunction

  function automatic real settled_v(input real from_v, input real to_v, input real elapsed_ns,
                                    input real tau_ns);
    return to_v + (from_v - to_v) * $exp(-elapsed_ns / tau_ns);
  endfunction

  // VDD (0.25 + k/126), with the error interpolated between measured codes
  function automatic real dac_level_v(input logic [5:0] k);
    real error_v;
    error_v = dac_error_v[4];
    for (int i = 0; i < 4; i++)
      if (k >= dac_codes[i] && k <= dac_codes[i+1])
        error_v = dac_error_v[i] + (dac_error_v[i+1] - dac_error_v[i])
                  * real'(k - dac_codes[i]) / real'(dac_codes[i+1] - dac_codes[i]);
    return vdd_v * (0.25 + real'(k) / 126.0) + error_v;
  endfunction

  // ------------------------------------------------------------
  // Selected pixel
  // ------------------------------------------------------------
  function automatic int selected();
    if (sel_rep) return REPLICA;
    if (row_en)
      for (int i = 0; i < 16; i++)
        if (sel[i]) return i;
    return NONE;
  endfunction

  // Unselected plates are parked at vpre; the references are at
  // ground until the bias has started.
  always @(sel or sel_rep or row_en) begin
    active = selected();
    for (int i = 0; i <= 16; i++)
      if (i != active) plate_v[i] = biased() ? vpre_v : 0.0;
  end

  // ------------------------------------------------------------
  // Phases
  // ------------------------------------------------------------
  always @(posedge pre) if (active != NONE) begin
    start_v        = plate_v[active];
    phase_start_ns = $realtime;
  end

  always @(negedge pre) if (active != NONE)
    plate_v[active] = settled_v(start_v, biased() ? vpre_v : 0.0,
                                $realtime - phase_start_ns, tau_pre_ns);

  always @(posedge share) if (active != NONE) begin
    start_v        = plate_v[active];
    target_v       = biased() ? share_level_v(active, start_v) : 0.0;
    phase_start_ns = $realtime;
  end

  // fb opens half a clock before share ends and holds the level of P
  // on N. The gain step starts from that level, since the buffer left O
  // at P when fb opened.
  always @(negedge fb) if (active != NONE && share) begin
    sampled_v = settled_v(start_v, target_v, $realtime - phase_start_ns, tau_share_ns);
    sampled   = 1'b1;
  end

  always @(negedge share) if (active != NONE)
    plate_v[active] = settled_v(start_v, target_v, $realtime - phase_start_ns, tau_share_ns);

  always @(posedge amp) if (active != NONE) begin
    start_v        = sampled ? sampled_v : plate_v[active];
    target_v       = biased() ? amplified_level_v(active, start_v) : 0.0;
    phase_start_ns = $realtime;
    sampled        = 1'b0;
  end

  always @(negedge amp) if (active != NONE) begin
    column_v        = settled_v(start_v, target_v, $realtime - phase_start_ns, tau_amp_ns);
    plate_v[active] = biased() ? vr_v : 0.0;
  end

  // ------------------------------------------------------------
  // Comparator, bit = 1 below the threshold (a ridge)
  // ------------------------------------------------------------
  always @(posedge strobe) begin
    if (!loaded) $fatal(1, "column_model: strobe before load_params");
    if (active != NONE && amp)
      column_v = settled_v(start_v, target_v, $realtime - phase_start_ns, tau_amp_ns);
    if (active == REPLICA && replica_forced)
      column_v = replica_forced_v;
    threshold_v = dac_level_v(code);
    comp_bit <= #(cmp_delay_ns) (column_v < threshold_v + cmp_offset_v);
  end

endmodule
