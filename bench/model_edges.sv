// ==============================================================================
// model_edges.sv  lock edges of the real-number model
// ==============================================================================

`timescale 1ns / 1fs

module model_edges;

  localparam int  SETTLE = 2;       // CLK_OUT cycles after each input step
  localparam int  CYCLES = 8;       // CLK_OUT cycles timed
  localparam real LOCKED = 1e-6;    // relative error of f_in / 6 that counts as locked
  localparam int  STEPS  = 3000;    // most steps either side

  real        f_in_hz, amp_vpp, f_out_hz, phase_deg, start_hz, step;
  logic       EN, TEST, CLK_OUT, locked;
  logic [4:0] TRIM;
  int         code;

  prescaler_model model (.f_in_hz(f_in_hz), .amp_vpp(amp_vpp), .EN(EN), .TEST(TEST), .TRIM(TRIM),
                         .CLK_OUT(CLK_OUT), .locked(locked), .f_out_hz(f_out_hz), .phase_deg(phase_deg));

  // CLK_OUT frequency at one input, from its own edges
  task automatic measure(input real frequency, output real measured);
    realtime first;
    f_in_hz = frequency;
    repeat (SETTLE) @(posedge CLK_OUT);
    first = $realtime;
    repeat (CYCLES) @(posedge CLK_OUT);
    measured = CYCLES / (($realtime - first) * 1e-9);
  endtask

  function automatic bit is_locked(input real frequency, input real measured);
    return measured * 6.0 / frequency - 1.0 < LOCKED && measured * 6.0 / frequency - 1.0 > -LOCKED;
  endfunction

  // last locked and first unlocked input from start, one step at a time
  task automatic find_edge(input real side, output real last_locked, output real first_unlocked);
    real frequency, measured;
    last_locked = start_hz;
    for (int index = 1; index <= STEPS; index++) begin
      frequency = start_hz * (1.0 + side * step * index);
      measure(frequency, measured);
      if (!is_locked(frequency, measured)) begin
        first_unlocked = frequency;
        return;
      end
      last_locked = frequency;
    end
    $fatal(1, "model_edges: still locked %0d steps from %g Hz", STEPS, start_hz);
  endtask

  initial begin
    real measured, low_in, low_out, high_in, high_out;

    if (!$value$plusargs("code=%d", code) || !$value$plusargs("amp=%f", amp_vpp)
        || !$value$plusargs("start=%f", start_hz) || !$value$plusargs("step=%f", step))
      $fatal(1, "model_edges: needs +code= +amp= +start= +step=");

    TRIM = code[4:0];
    TEST = 1'b0;
    f_in_hz = start_hz;
    EN = 1'b0;
    #1 EN = 1'b1;

    measure(start_hz, measured);
    if (!is_locked(start_hz, measured))
      $fatal(1, "model_edges: %g Hz does not lock, so there are no edges to find", start_hz);

    find_edge(-1.0, low_in, low_out);
    find_edge(+1.0, high_in, high_out);
    $display("model_low_locked_hz = %.6e", low_in);
    $display("model_low_unlocked_hz = %.6e", low_out);
    $display("model_high_locked_hz = %.6e", high_in);
    $display("model_high_unlocked_hz = %.6e", high_out);
    $finish;
  end

endmodule
