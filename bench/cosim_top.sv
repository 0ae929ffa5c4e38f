// ==============================================================================
// cosim_top.sv  tester sequence around the self-test logic in ngspice
// ==============================================================================

`timescale 1ns / 1ps

module cosim_top (
  input  logic        clock,
  output logic [12:0] result
);

  localparam real WINDOW_HALF_NS  = 50.0;   // 10 MHz
  localparam int  WIDTH           = 12;
  localparam int  SCLK_HALF       = 3;      // REF_CLK cycles a serial clock level

  // The count is static once ST_DONE is high, so the read-out runs its
  // reference at 250 MHz to keep the transistor run short.
  localparam real READ_HALF_NS    = 2.0;

  logic ref_clk, st_rst_n, st_start, st_sclk, st_sdo, st_done;
  real  ref_half_ns;

  self_test dut (
    .CLK_OUT(clock), .REF_CLK(ref_clk), .ST_RST_N(st_rst_n), .ST_START(st_start),
    .ST_SCLK(st_sclk), .ST_SDO(st_sdo), .ST_DONE(st_done));

  initial begin
    ref_clk     = 1'b0;
    ref_half_ns = WINDOW_HALF_NS;
    forever #(ref_half_ns) ref_clk = ~ref_clk;
  end

  // Window edges for the analog side. Each figure starts a line of its own,
  // because ngspice's progress lines share the log.
  initial begin
    wait (dut.window === 1'b1);
    $display("\ncosim_window_open_ns = %.3f", $realtime);
    wait (dut.window === 1'b0);
    $display("\ncosim_window_close_ns = %.3f", $realtime);
  end

  initial begin
    logic [WIDTH-1:0] word;

    result   = '0;
    st_rst_n = 1'b0;
    st_start = 1'b0;
    st_sclk  = 1'b0;

    @(negedge ref_clk) st_rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);
    st_start = 1'b1;
    repeat (4) @(negedge ref_clk);
    st_start = 1'b0;
    wait (st_done === 1'b1);
    ref_half_ns = READ_HALF_NS;

    // serial read-out, MSB first
    @(negedge ref_clk);
    for (int index = WIDTH - 1; index >= 0; index--) begin
      word[index] = st_sdo;
      if (index > 0) begin
        st_sclk = 1'b1;
        repeat (SCLK_HALF) @(negedge ref_clk);
        st_sclk = 1'b0;
        repeat (SCLK_HALF) @(negedge ref_clk);
      end
    end
    result = {1'b1, word};
    $display("\ncosim_count = %0d", word);
    $display("\ncosim_read_ns = %.3f", $realtime);
  end

endmodule
