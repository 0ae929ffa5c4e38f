// ==============================================================================
// prescaler_model.sv  real-number model of the injection-locked prescaler
// ==============================================================================
//
// f_free(code)   free-running frequency with TEST high, from the tuning runs
// fc(A)          = f_free * (1 + centre(A))
// H(A)           = f_free * half(A)
// d              = f_in / 6 - fc(A)
// locked         |d| <= H:  f_out = f_in / 6,
//                phi = phi0(A) + 360 * 6 * d * delay + asin(d / H)
// unlocked       f_out = f_in / 6 - sign(d) * sqrt(d^2 - H^2), Adler's mean beat
//
// A is the differential input amplitude in volts peak to peak. centre, half
// and phi0 are fitted at a few amplitudes and interpolated linearly, with
// centre(0) = half(0) = 0, so the unlocked ring with no input runs at its
// TEST-high frequency. TEST gates injection off, which is A = 0. phi is the
// input's phase at the CLK_OUT edge, and delay is that of the path from the
// input to CLK_OUT, which adds to it.
//
// Parameter file, one entry a line, '#' starts a comment:
//   code       <0..31>  <Hz>
//   amplitude  <Vpp>  <centre>  <half>  <phi0 deg>
//   delay      <s>

`timescale 1ns / 1fs

module prescaler_model #(
  parameter string PARAMS = ""
) (
  input  real        f_in_hz,
  input  real        amp_vpp,
  input  logic       EN,
  input  logic       TEST,
  input  logic [4:0] TRIM,
  output logic       CLK_OUT,
  output logic       locked,
  output real        f_out_hz,
  output real        phase_deg
);

  localparam int CODES      = 32;
  localparam int AMPLITUDES = 8;
  localparam real PI        = 3.14159265358979;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  real f_code [CODES];
  real amp_at [AMPLITUDES];
  real centre_at [AMPLITUDES];
  real half_at [AMPLITUDES];
  real phase0_at [AMPLITUDES];
  int  amplitudes;
  real delay;

  function automatic void load(input string path);
    int    file, line_number, code, fields;
    bit    seen [CODES];
    bit    delay_seen;
    string line, key;
    real   a, b, c, d;

    if (path == "") $fatal(1, "prescaler_model: no parameter file given (PARAMS or +params=)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "prescaler_model: cannot open %s", path);

    amplitudes = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields > 0 && key.len() > 0 && key.substr(0, 0) != "#") begin
        if (key == "code") begin
          fields = $sscanf(line, "%s %d %f", key, code, a);
          if (fields != 3 || code < 0 || code >= CODES || !(a > 0.0))
            $fatal(1, "prescaler_model: %s line %0d: bad code entry: %s", path, line_number, line);
          f_code[code] = a;
          seen[code] = 1'b1;
        end else if (key == "amplitude") begin
          fields = $sscanf(line, "%s %f %f %f %f", key, a, b, c, d);
          if (fields != 5 || !(a > 0.0) || !(c >= 0.0) || amplitudes == AMPLITUDES)
            $fatal(1, "prescaler_model: %s line %0d: bad amplitude entry: %s", path, line_number, line);
          if (amplitudes > 0 && !(a > amp_at[amplitudes - 1]))
            $fatal(1, "prescaler_model: %s line %0d: amplitudes must rise", path, line_number);
          amp_at[amplitudes]    = a;
          centre_at[amplitudes] = b;
          half_at[amplitudes]   = c;
          phase0_at[amplitudes] = d;
          amplitudes++;
        end else if (key == "delay") begin
          fields = $sscanf(line, "%s %f", key, a);
          if (fields != 2 || delay_seen)
            $fatal(1, "prescaler_model: %s line %0d: bad delay entry: %s", path, line_number, line);
          delay = a;
          delay_seen = 1'b1;
        end else begin
          $fatal(1, "prescaler_model: %s line %0d: unknown entry: %s", path, line_number, line);
        end
      end
    end
    $fclose(file);

    for (int index = 0; index < CODES; index++)
      if (!seen[index]) $fatal(1, "prescaler_model: %s has no frequency for code %0d", path, index);
    if (amplitudes == 0) $fatal(1, "prescaler_model: %s has no amplitude entry", path);
    if (!delay_seen) $fatal(1, "prescaler_model: %s has no delay entry", path);
  endfunction

  bit loaded;

  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    load(path);
    loaded = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Lock range against amplitude
  // ----------------------------------------------------------------------------
  // Linear between fitted amplitudes, from zero at A = 0, and along the last
  // segment above the largest one.

  function automatic real interpolate(input real amplitude, input int which);
    real x0, x1, y0, y1;
    int  upper;

    if (amplitude <= 0.0) return 0.0;
    upper = 0;
    while (upper < amplitudes - 1 && amplitude > amp_at[upper]) upper++;
    x1 = amp_at[upper];
    y1 = which == 0 ? centre_at[upper] : which == 1 ? half_at[upper] : phase0_at[upper];
    if (upper == 0) begin
      x0 = 0.0;
      y0 = which == 2 ? y1 : 0.0;
    end else begin
      x0 = amp_at[upper - 1];
      y0 = which == 0 ? centre_at[upper - 1] : which == 1 ? half_at[upper - 1] : phase0_at[upper - 1];
    end
    return y0 + (y1 - y0) * (amplitude - x0) / (x1 - x0);
  endfunction

  // ----------------------------------------------------------------------------
  // Output frequency
  // ----------------------------------------------------------------------------

  real f_free, amplitude, centre, half, detuning;

  always @(f_in_hz, amp_vpp, TEST, TRIM, loaded) begin
    f_free    = f_code[TRIM];
    amplitude = TEST ? 0.0 : amp_vpp;
    centre    = f_free * (1.0 + interpolate(amplitude, 0));
    half      = f_free * interpolate(amplitude, 1);
    detuning  = f_in_hz / 6.0 - centre;

    if (half > 0.0 && (detuning <= half && detuning >= -half)) begin
      locked    = 1'b1;
      f_out_hz  = f_in_hz / 6.0;
      phase_deg = interpolate(amplitude, 2) + 360.0 * 6.0 * detuning * delay + $asin(detuning / half) * 180.0 / PI;
    end else begin
      locked    = 1'b0;
      f_out_hz  = f_in_hz / 6.0 - (detuning < 0.0 ? -1.0 : 1.0) * $sqrt(detuning * detuning - half * half);
      phase_deg = 0.0;
    end
  end

  // ----------------------------------------------------------------------------
  // CLK_OUT
  // ----------------------------------------------------------------------------
  // Each half period is taken from the frequency at its start. Start-up after
  // EN (under 5 ns on the transistors) is not modelled. An unknown TRIM gives
  // no frequency, and the model stops rather than waiting for ever.

  initial CLK_OUT = 1'b0;

  always begin
    wait (EN === 1'b1);
    while (EN === 1'b1) begin
      if (!(f_out_hz > 0.0))
        $fatal(1, "prescaler_model: no output frequency with TRIM = %b at %g Hz", TRIM, f_in_hz);
      #(0.5e9 / f_out_hz) CLK_OUT = EN === 1'b1 ? ~CLK_OUT : 1'b0;
    end
    CLK_OUT = 1'b0;
  end

endmodule
