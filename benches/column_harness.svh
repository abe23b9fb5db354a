// ------------------------------------------------------------
// column_harness.svh   Controller driving the column model
// ------------------------------------------------------------
// Included inside a testbench module that defines HALF, half the
// clock period in ns.

logic        clk = 1'b0;
logic        rst_n;
logic [15:0] sel;
logic        comp_bit;
logic        pre, share, amp, fb, strobe, sel_rep, row_en, trim_done, row_start;
logic [5:0]  code;

column_ctrl dut (
    .clk, .rst_n, .comp_bit,
    .pre, .share, .amp, .fb, .strobe, .sel_rep, .row_en,
    .code, .trim_done, .row_start
);

column_model model (
    .pre, .share, .amp, .fb, .strobe, .sel_rep, .row_en,
    .code, .sel, .comp_bit
);

always #(HALF) clk = ~clk;
