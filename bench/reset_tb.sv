// ==============================================================================
// reset_tb.sv  reset of the self-test logic from an unknown start
// ==============================================================================

`timescale 1ns / 1fs

module reset_tb;

  localparam real REF_HALF_NS = 50.0;       // 10 MHz
  localparam real OUT_HALF_NS = 1.2295;     // 406.7 MHz
  localparam int  WINDOW_WAIT = 50;         // REF_CLK cycles for a window to finish
  localparam int  SCLK_HALF   = 3;          // REF_CLK cycles a serial clock level
  localparam int  WIDTH       = 12;

  // ----------------------------------------------------------------------------
  // Clocks and the two copies
  // ----------------------------------------------------------------------------
  // One copy is reset with its clocks stopped, the other with them running.
  // Both start with every flop unknown.

  logic ref_clk, out_clk;
  logic stopped_clocks_on;
  logic st_rst_n, st_start, st_sclk;
  logic [1:0] sdo, done;

  initial begin
    ref_clk = 1'b0;
    forever #(REF_HALF_NS) ref_clk = ~ref_clk;
  end

  initial begin
    out_clk = 1'b0;
    #0.3;
    forever #(OUT_HALF_NS) out_clk = ~out_clk;
  end

  self_test stopped (
    .CLK_OUT(out_clk & stopped_clocks_on), .REF_CLK(ref_clk & stopped_clocks_on),
    .ST_RST_N(st_rst_n), .ST_START(st_start), .ST_SCLK(st_sclk),
    .ST_SDO(sdo[0]), .ST_DONE(done[0]));

  self_test running (
    .CLK_OUT(out_clk), .REF_CLK(ref_clk),
    .ST_RST_N(st_rst_n), .ST_START(st_start), .ST_SCLK(st_sclk),
    .ST_SDO(sdo[1]), .ST_DONE(done[1]));

  // ----------------------------------------------------------------------------
  // Watch
  // ----------------------------------------------------------------------------
  // Once the watch starts, any unknown on an output marks that output.

  bit       watching = 0;
  bit [3:0] unknown  = '0;

  always @(sdo, done, watching)
    if (watching) unknown |= {$isunknown(done[1]), $isunknown(sdo[1]), $isunknown(done[0]), $isunknown(sdo[0])};

  initial begin
    stopped_clocks_on = 1'b0;
    st_rst_n          = 1'b1;
    st_start          = 1'b0;
    st_sclk           = 1'b0;

    #1;
    if ({sdo, done} !== 4'bxxxx)
      $fatal(1, "reset_tb: an output is known before any reset (ST_SDO %b, ST_DONE %b)", sdo, done);

    // Reset, clocks stopped in one copy and running in the other. The watch
    // starts after two REF_CLK cycles, which a synchronous reset would need.
    #300 st_rst_n = 1'b0;
    #250 watching = 1;
    #250 st_rst_n = 1'b1;
    #500 stopped_clocks_on = 1'b1;

    // a window and a read-out after release
    repeat (5) @(negedge ref_clk);
    st_start = 1'b1;
    repeat (4) @(negedge ref_clk);
    st_start = 1'b0;
    repeat (WINDOW_WAIT) @(negedge ref_clk);
    if (done !== 2'b11) $fatal(1, "reset_tb: no ST_DONE after the window (%b), so the outputs were not exercised", done);
    repeat (WIDTH) begin
      st_sclk = 1'b1;
      repeat (SCLK_HALF) @(negedge ref_clk);
      st_sclk = 1'b0;
      repeat (SCLK_HALF) @(negedge ref_clk);
    end

    $display("unknown after reset: stopped ST_SDO %b, ST_DONE %b; running ST_SDO %b, ST_DONE %b",
             unknown[0], unknown[1], unknown[2], unknown[3]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
