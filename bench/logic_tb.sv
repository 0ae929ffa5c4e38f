// ==============================================================================
// logic_tb.sv  self-checking testbench of the self-test logic
// ==============================================================================

`timescale 1ns / 1fs

// PARAM_DIR is given on the compile line, the folder of the parameter files.
`define PARAMS(part) `"`PARAM_DIR/part.params`"

module logic_tb;

  localparam real REF_HZ      = 10.0e6;
  localparam real REF_HALF_NS = 0.5e9 / REF_HZ;
  localparam int  WINDOW      = 32;       // REF_CLK cycles
  localparam int  WIDTH       = 12;
  localparam real TARGET_HZ   = 406.7e6;  // tester's trim target
  localparam real AMPLITUDE   = 0.4;      // Vpp differential
  localparam real DIVIDE      = 6.0;

  localparam int  START_HOLD  = 4;        // REF_CLK cycles of an ST_START pulse
  localparam int  SCLK_HALF   = 3;        // REF_CLK cycles a serial clock level
  localparam int  DONE_LIMIT  = 80;       // REF_CLK cycles from ST_START to ST_DONE
  localparam int  QUIET       = 60;       // REF_CLK cycles watched for a stray ST_DONE

  localparam bit [1:0] TT = 0, SS_HOT = 1, FF_COLD = 2, DEAD = 3;

  // ----------------------------------------------------------------------------
  // Parts and logic
  // ----------------------------------------------------------------------------

  real        f_in_hz, amp_vpp;
  logic       enable, test;
  logic [4:0] trim;
  logic [3:0] part_clock, part_locked;
  real        f_tt, f_ss_hot, f_ff_cold, f_dead;

  prescaler_model #(.PARAMS(`PARAMS(tt))) tt_part (
    .f_in_hz, .amp_vpp, .EN(enable), .TEST(test), .TRIM(trim),
    .CLK_OUT(part_clock[TT]), .locked(part_locked[TT]), .f_out_hz(f_tt), .phase_deg());

  prescaler_model #(.PARAMS(`PARAMS(ss_hot))) ss_hot_part (
    .f_in_hz, .amp_vpp, .EN(enable), .TEST(test), .TRIM(trim),
    .CLK_OUT(part_clock[SS_HOT]), .locked(part_locked[SS_HOT]), .f_out_hz(f_ss_hot), .phase_deg());

  prescaler_model #(.PARAMS(`PARAMS(ff_cold))) ff_cold_part (
    .f_in_hz, .amp_vpp, .EN(enable), .TEST(test), .TRIM(trim),
    .CLK_OUT(part_clock[FF_COLD]), .locked(part_locked[FF_COLD]), .f_out_hz(f_ff_cold), .phase_deg());

  prescaler_model #(.PARAMS(`PARAMS(dead_injection))) dead_part (
    .f_in_hz, .amp_vpp, .EN(enable), .TEST(test), .TRIM(trim),
    .CLK_OUT(part_clock[DEAD]), .locked(part_locked[DEAD]), .f_out_hz(f_dead), .phase_deg());

  // The part is switched only while the logic is idle, so the clock mux can
  // glitch without reaching a counter.
  bit [1:0] part;
  logic ref_clk, st_rst_n, st_start, st_sclk, st_sdo, st_done;
  wire  clk_out = part_clock[part];

  self_test dut (
    .CLK_OUT(clk_out), .REF_CLK(ref_clk), .ST_RST_N(st_rst_n), .ST_START(st_start),
    .ST_SCLK(st_sclk), .ST_SDO(st_sdo), .ST_DONE(st_done));

  initial ref_clk = 1'b0;
  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic real part_frequency(input bit [1:0] which);
    case (which)
      TT:      return f_tt;
      SS_HOT:  return f_ss_hot;
      FF_COLD: return f_ff_cold;
      default: return f_dead;
    endcase
  endfunction

  function automatic bit within_one(input int count, input real expected);
    return (count - expected) <= 1.0 && (expected - count) <= 1.0;
  endfunction

  function automatic real expected_count(input real frequency);
    return WINDOW * frequency / REF_HZ;
  endfunction

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  // The code whose TEST-high frequency is nearest the target, as the tester
  // picks it.
  task automatic trim_part(input bit [1:0] which, output int code);
    real error, best;

    test = 1'b1;
    best = 1.0e12;
    code = 0;
    for (int candidate = 0; candidate < 32; candidate++) begin
      trim = candidate;
      #1;
      error = part_frequency(which) - TARGET_HZ;
      if (error < 0.0) error = -error;
      if (error < best) begin
        best = error;
        code = candidate;
      end
    end
    trim = code;
    #1;
  endtask

  // One window from an ST_START pulse. A second pulse can be given part way.
  task automatic run_window(input int restart_at, output int cycles, output bit done,
                            output logic [WIDTH-1:0] held);
    bit seen_low;

    seen_low = 0;
    done     = 0;
    cycles   = 0;
    @(negedge ref_clk) st_start = 1'b1;
    while (cycles < DONE_LIMIT && !done) begin
      @(negedge ref_clk);
      cycles++;
      if (cycles == START_HOLD || cycles == restart_at + START_HOLD) st_start = 1'b0;
      if (cycles == restart_at) st_start = 1'b1;
      if (st_done === 1'b0) seen_low = 1;
      done = seen_low && st_done === 1'b1;
    end
    st_start = 1'b0;
    held = dut.count;
  endtask

  task automatic sclk_pulse;
    st_sclk = 1'b1;
    repeat (SCLK_HALF) @(negedge ref_clk);
    st_sclk = 1'b0;
    repeat (SCLK_HALF) @(negedge ref_clk);
  endtask

  // MSB first: ST_SDO shows the MSB after the load, then the next bit after
  // each ST_SCLK rising edge.
  task automatic read_out(input logic [WIDTH-1:0] held, input string label, output int value);
    logic [WIDTH-1:0] word;

    for (int index = WIDTH - 1; index >= 0; index--) begin
      word[index] = st_sdo;
      check(st_sdo === held[index],
            $sformatf("%s: read-out bit %0d is %b, count bit is %b", label, index, st_sdo, held[index]));
      if (index > 0) sclk_pulse();
    end
    value = word;
  endtask

  // A window and its read-out, judged against the part's model frequency
  task automatic measure(input string label, input int restart_at, output int value, output int cycles);
    real              frequency, expected;
    bit               done;
    logic [WIDTH-1:0] held;

    frequency = part_frequency(part);
    expected  = expected_count(frequency);
    run_window(restart_at, cycles, done, held);
    check(done, $sformatf("%s: no ST_DONE within %0d REF_CLK cycles", label, DONE_LIMIT));
    value = -1;
    if (!done) return;

    read_out(held, label, value);
    check(within_one(value, expected),
          $sformatf("%s: count %0d, expected %.2f at %.4f MHz", label, value, expected, frequency / 1e6));
    $display("%-34s f_out %9.4f MHz  count %4d  expected %8.2f", label, frequency / 1e6, value, expected);
  endtask

  // Three counts at 2.40, 2.44 and 2.48 GHz, TEST low, judged as the tester
  // judges them: every count within one of 32 f_in / 60 MHz.
  real inputs [3] = '{2.40e9, 2.44e9, 2.48e9};
  int  counts [3];

  task automatic lock_flag(input string label, output bit flag);
    int count, cycles;
    bit model_locked;

    flag         = 1;
    model_locked = 1;
    test         = 1'b0;
    amp_vpp      = AMPLITUDE;
    for (int index = 0; index < 3; index++) begin
      f_in_hz = inputs[index];
      #1;
      model_locked &= part_locked[part];
      measure($sformatf("%s %.2f GHz", label, inputs[index] / 1e9), 0, count, cycles);
      counts[index] = count;
      if (!within_one(count, expected_count(inputs[index] / DIVIDE))) flag = 0;
    end
    check(flag == model_locked,
          $sformatf("%s: lock flag %b, model locked at all three inputs %b", label, flag, model_locked));
    f_in_hz = 2.44e9;
    test    = 1'b1;
    amp_vpp = 0.0;
    #1;
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  int               free_codes [5] = '{0, 8, 16, 24, 31};
  int               tt_code, dead_code, value, cycles, plain_cycles;
  bit               flag;
  logic [WIDTH-1:0] held;

  initial begin
    part     = TT;
    enable   = 1'b0;
    test     = 1'b1;
    trim     = '0;
    f_in_hz  = 2.44e9;
    amp_vpp  = 0.0;
    st_rst_n = 1'b0;
    st_start = 1'b0;
    st_sclk  = 1'b0;

    #20 enable = 1'b1;
    repeat (3) @(negedge ref_clk);
    st_rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    // free-running counts at tt
    trim_part(TT, tt_code);
    $display("tt trimmed code %0d at %.4f MHz", tt_code, f_tt / 1e6);
    measure($sformatf("tt code %0d, TEST high", tt_code), 0, value, plain_cycles);
    foreach (free_codes[index]) begin
      trim = free_codes[index];
      #1;
      measure($sformatf("tt code %0d, TEST high", free_codes[index]), 0, value, cycles);
    end

    // extreme frequencies
    part = FF_COLD;
    trim = 0;
    #1;
    measure("ff_cold code 0, TEST high", 0, value, cycles);
    part = SS_HOT;
    trim = 31;
    #1;
    measure("ss_hot code 31, TEST high", 0, value, cycles);

    // lock flag of a good part
    part = TT;
    trim = tt_code;
    lock_flag("tt locked", flag);
    check(within_one(counts[0], 1280), $sformatf("tt locked: 2.40 GHz count %0d, not 1280", counts[0]));
    check(within_one(counts[1], 1301), $sformatf("tt locked: 2.44 GHz count %0d, not 1301", counts[1]));
    check(within_one(counts[2], 1323), $sformatf("tt locked: 2.48 GHz count %0d, not 1323", counts[2]));
    check(flag, "tt locked: lock flag reads unlocked");

    // A part with no injection counts within one at 2.44 GHz alone, so only
    // the three counts together may flag it unlocked.
    part = DEAD;
    trim_part(DEAD, dead_code);
    $display("dead injection trimmed code %0d at %.4f MHz", dead_code, f_dead / 1e6);
    lock_flag("dead injection", flag);
    check(within_one(counts[1], expected_count(2.44e9 / DIVIDE)),
          $sformatf("dead injection: 2.44 GHz count %0d no longer passes alone", counts[1]));
    check(!flag, "dead injection: lock flag reads locked");

    // ST_START again part way through a window
    part = TT;
    trim = tt_code;
    #1;
    measure("tt, ST_START mid-window", WINDOW / 2, value, cycles);
    check(cycles == plain_cycles,
          $sformatf("ST_START mid-window: ST_DONE after %0d cycles, not %0d", cycles, plain_cycles));

    // ST_SCLK running through a window
    fork
      measure("tt, ST_SCLK toggled", 0, value, cycles);
      begin
        @(posedge st_start);
        repeat (WINDOW / (2 * SCLK_HALF)) sclk_pulse();
      end
    join

    // ST_RST_N low part way through a window. A fresh count is shifted until
    // ST_SDO is high, so the reset has a one to clear.
    run_window(0, cycles, flag, held);
    for (int shifts = 0; shifts < WIDTH - 1 && st_sdo !== 1'b1; shifts++) sclk_pulse();
    @(negedge ref_clk) st_start = 1'b1;
    repeat (START_HOLD) @(negedge ref_clk);
    st_start = 1'b0;
    repeat (WINDOW / 2) @(negedge ref_clk);
    check(st_sdo === 1'b1 && dut.window === 1'b1, "reset mid-window: ST_SDO low or no window open before the reset");
    st_rst_n = 1'b0;
    @(negedge ref_clk);
    check(st_sdo === 1'b0, $sformatf("reset mid-window: ST_SDO is %b", st_sdo));
    check(st_done === 1'b0, $sformatf("reset mid-window: ST_DONE is %b", st_done));
    @(negedge ref_clk) st_rst_n = 1'b1;
    flag = 0;
    repeat (QUIET) @(negedge ref_clk) if (st_done !== 1'b0 || st_sdo !== 1'b0) flag = 1;
    check(!flag, "reset mid-window: outputs left their reset values after release");
    measure("tt, after reset mid-window", 0, value, cycles);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
