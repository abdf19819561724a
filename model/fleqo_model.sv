// Real-number model of Fleqo: the VCO's frequency and amplitude against vtune,
// and the divide-by-four with its input threshold. The tank is the fitted L and
// C0 with the varactor in series with its coupling capacitor, where the
// varactor's capacitance is its tanh C-V averaged over the RF swing at its gate.
// Every parameter comes from the file named by +fleqo_params, which the model
// bench writes from its block runs at one corner.
`timescale 1fs / 1fs

module fleqo_model (
    input  real  vtune,
    output logic lo,
    output logic div_out,
    output real  freq_hz,
    output real  tx_amplitude_v,
    output real  tap_dbm,
    output logic divides
);

  localparam real PI = 3.14159265358979323846;
  localparam int CYCLE_POINTS = 256;
  localparam int GATE_ITERATIONS = 40;

  // fitted tank
  real l_tank, c_fixed, c_couple, v_gate;

  // varactor C-V
  real cv_c_mid, cv_c_step, cv_slope, cv_centre, cv_width_low, cv_width_high, cv_drift;

  // amplitudes, straight lines between the fit points
  real base_amplitude_0, base_amplitude_slope;
  real tx_amplitude_0, tx_amplitude_slope;
  real tap_dbm_0, tap_dbm_slope;

  // divider input threshold, dBm into 100 ohm differential
  real threshold_dbm;

  logic loaded = 1'b0;

  function automatic real lookup(string path, string key);
    int fd, found;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fleqo_model: cannot open %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %f\n", name, value);
      if (found == 2 && name == key) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "fleqo_model: %s has no %s", path, key);
    return 0.0;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("fleqo_params=%s", path)) $fatal(1, "fleqo_model: no +fleqo_params=FILE");
    l_tank               = lookup(path, "l_tank");
    c_fixed              = lookup(path, "c_fixed");
    c_couple             = lookup(path, "c_couple");
    v_gate               = lookup(path, "v_gate");
    cv_c_mid             = lookup(path, "cv_c_mid");
    cv_c_step            = lookup(path, "cv_c_step");
    cv_slope             = lookup(path, "cv_slope");
    cv_centre            = lookup(path, "cv_centre");
    cv_width_low         = lookup(path, "cv_width_low");
    cv_width_high        = lookup(path, "cv_width_high");
    cv_drift             = lookup(path, "cv_drift");
    base_amplitude_0     = lookup(path, "base_amplitude_0");
    base_amplitude_slope = lookup(path, "base_amplitude_slope");
    tx_amplitude_0       = lookup(path, "tx_amplitude_0");
    tx_amplitude_slope   = lookup(path, "tx_amplitude_slope");
    tap_dbm_0            = lookup(path, "tap_dbm_0");
    tap_dbm_slope        = lookup(path, "tap_dbm_slope");
    threshold_dbm        = lookup(path, "threshold_dbm");
    loaded = 1'b1;
  end

  // small-signal gate capacitance, a tanh step with its own width on each side
  function automatic real cv(real v, real tune);
    real x;
    x = v - cv_slope * tune - cv_centre;
    return cv_c_mid + cv_c_step * $tanh(x / (x < 0.0 ? cv_width_low : cv_width_high)) + cv_drift * tune;
  endfunction

  // capacitance at the fundamental of a swing of this amplitude:
  // (1/pi) * integral over a cycle of C(v + A sin x) cos^2 x dx
  function automatic real cv_swing(real tune, real amplitude);
    real x, sum;
    sum = 0.0;
    for (int k = 0; k < CYCLE_POINTS; k++) begin
      x = 2.0 * PI * (k + 0.5) / CYCLE_POINTS;
      sum += 2.0 * cv(v_gate + amplitude * $sin(x), tune) * $cos(x) ** 2;
    end
    return sum / CYCLE_POINTS;
  endfunction

  // The gate takes the base swing through c_couple against the varactor, whose
  // capacitance depends on that swing, so the divider is solved by iteration.
  function automatic real gate_amplitude(real tune);
    real base, amplitude;
    base = base_amplitude_0 + base_amplitude_slope * tune;
    amplitude = base / 2.0;
    for (int k = 0; k < GATE_ITERATIONS; k++)
      amplitude = base * c_couple / (c_couple + cv_swing(tune, amplitude));
    return amplitude;
  endfunction

  function automatic real tank_frequency(real tune);
    real c_var;
    c_var = cv_swing(tune, gate_amplitude(tune));
    return 1.0 / (2.0 * PI * $sqrt(l_tank * (c_fixed + c_couple * c_var / (c_couple + c_var))));
  endfunction

  // Only vtune moves the outputs. always_comb would also wake on every
  // parameter read inside the functions.
  always @(vtune, loaded) begin
    if (loaded) begin
      freq_hz        = tank_frequency(vtune);
      tx_amplitude_v = tx_amplitude_0 + tx_amplitude_slope * vtune;
      tap_dbm        = tap_dbm_0 + tap_dbm_slope * vtune;
      divides        = tap_dbm >= threshold_dbm;
    end else begin
      freq_hz        = 0.0;
      tx_amplitude_v = 0.0;
      tap_dbm        = -1000.0;
      divides        = 1'b0;
    end
  end

  // VCO output
  initial begin
    lo = 1'b0;
    wait (loaded);
    // verilator lint_off ZERODLY
    forever #(0.5e15 / freq_hz) lo = ~lo;
    // verilator lint_on ZERODLY
  end

  // divide-by-four, stopped below its threshold
  logic [1:0] count;
  initial count = 2'b00;
  always @(posedge lo) if (divides) count <= count + 2'd1;
  assign div_out = count[1];

endmodule
