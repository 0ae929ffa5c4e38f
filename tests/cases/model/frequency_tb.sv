// ==============================================================================
// frequency_tb.sv  model output frequency at one operating point
// ==============================================================================

`timescale 1ns / 1fs

module frequency_tb;

  real        f_in_hz, amp_vpp, f_out_hz, phase_deg;
  logic       EN, TEST, CLK_OUT, locked;
  logic [4:0] TRIM;
  int         code, test;
  realtime    first;

  prescaler_model model (.f_in_hz(f_in_hz), .amp_vpp(amp_vpp), .EN(EN), .TEST(TEST), .TRIM(TRIM),
                         .CLK_OUT(CLK_OUT), .locked(locked), .f_out_hz(f_out_hz), .phase_deg(phase_deg));

  initial begin
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("amp=%f", amp_vpp)
        || !$value$plusargs("fin=%f", f_in_hz) || !$value$plusargs("test=%d", test))
      $fatal(1, "frequency_tb: needs +code= +amp= +fin= +test=");
    TRIM = code[4:0];
    TEST = test[0];
    EN = 1'b0;
    #1 EN = 1'b1;
    repeat (2) @(posedge CLK_OUT);
    first = $realtime;
    repeat (64) @(posedge CLK_OUT);
    $display("f_out_hz = %.9e", 64 / (($realtime - first) * 1e-9));
    $display("locked = %0d", locked);
    $display("phase_deg = %.6f", phase_deg);
    $finish;
  end

endmodule
