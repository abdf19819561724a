// Real-number model of Fleqo: the VCO's frequency and amplitude against vtune,
// and the divide-by-four with its frequency-dependent input threshold. The tank
// is the fitted L and C0 with each varactor slice in series with its own coupling
// capacitor, where a slice's capacitance is its tanh C-V averaged over the RF
// swing at its gate. The divider counts only while the tap is at or above S(f).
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
  localparam int MAX_SLICES = 4;

  // fitted tank
  real l_tank, c_fixed;

  // varactor slices, each with its coupling cap, gate level and C-V
  int slices;
  real c_couple[MAX_SLICES], v_gate[MAX_SLICES];
  real cv_c_mid[MAX_SLICES], cv_c_step[MAX_SLICES], cv_slope[MAX_SLICES], cv_centre[MAX_SLICES];
  real cv_width_low[MAX_SLICES], cv_width_high[MAX_SLICES], cv_drift[MAX_SLICES];

  // amplitudes, straight lines between the fit points
  real base_amplitude_0, base_amplitude_slope;
  real tx_amplitude_0, tx_amplitude_slope;
  real tap_dbm_0, tap_dbm_slope;

  // divider input threshold S(f) at three frequencies, available dBm of a 100 ohm source
  real threshold_hz[3], threshold_dbm[3];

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
    real slice_count;
    if (!$value$plusargs("fleqo_params=%s", path)) $fatal(1, "fleqo_model: no +fleqo_params=FILE");
    l_tank               = lookup(path, "l_tank");
    c_fixed              = lookup(path, "c_fixed");
    slice_count          = lookup(path, "slices");
    slices               = $rtoi(slice_count);
    if (slices != slice_count || slices < 1 || slices > MAX_SLICES)
      $fatal(1, "fleqo_model: %g slices, not a whole number from 1 to %0d", slice_count, MAX_SLICES);
    for (int k = 0; k < slices; k++) begin
      c_couple[k]      = lookup(path, $sformatf("c_couple_%0d", k + 1));
      v_gate[k]        = lookup(path, $sformatf("v_gate_%0d", k + 1));
      cv_c_mid[k]      = lookup(path, $sformatf("cv_c_mid_%0d", k + 1));
      cv_c_step[k]     = lookup(path, $sformatf("cv_c_step_%0d", k + 1));
      cv_slope[k]      = lookup(path, $sformatf("cv_slope_%0d", k + 1));
      cv_centre[k]     = lookup(path, $sformatf("cv_centre_%0d", k + 1));
      cv_width_low[k]  = lookup(path, $sformatf("cv_width_low_%0d", k + 1));
      cv_width_high[k] = lookup(path, $sformatf("cv_width_high_%0d", k + 1));
      cv_drift[k]      = lookup(path, $sformatf("cv_drift_%0d", k + 1));
    end
    base_amplitude_0     = lookup(path, "base_amplitude_0");
    base_amplitude_slope = lookup(path, "base_amplitude_slope");
    tx_amplitude_0       = lookup(path, "tx_amplitude_0");
    tx_amplitude_slope   = lookup(path, "tx_amplitude_slope");
    tap_dbm_0            = lookup(path, "tap_dbm_0");
    tap_dbm_slope        = lookup(path, "tap_dbm_slope");
    threshold_hz[0]      = lookup(path, "threshold_low_hz");
    threshold_dbm[0]     = lookup(path, "threshold_low_dbm");
    threshold_hz[1]      = lookup(path, "threshold_hz");
    threshold_dbm[1]     = lookup(path, "threshold_dbm");
    threshold_hz[2]      = lookup(path, "threshold_high_hz");
    threshold_dbm[2]     = lookup(path, "threshold_high_dbm");
    if (!(threshold_hz[0] < threshold_hz[1] && threshold_hz[1] < threshold_hz[2]))
      $fatal(1, "fleqo_model: threshold frequencies are not rising");
    loaded = 1'b1;
  end

  // small-signal gate capacitance of slice k, a tanh step with its own width on each side
  function automatic real cv(int k, real v, real tune);
    real x;
    x = v - cv_slope[k] * tune - cv_centre[k];
    return cv_c_mid[k] + cv_c_step[k] * $tanh(x / (x < 0.0 ? cv_width_low[k] : cv_width_high[k])) + cv_drift[k] * tune;
  endfunction

  // capacitance at the fundamental of a swing of this amplitude:
  // (1/pi) * integral over a cycle of C(v + A sin x) cos^2 x dx
  function automatic real cv_swing(int k, real tune, real amplitude);
    real x, sum;
    sum = 0.0;
    for (int n = 0; n < CYCLE_POINTS; n++) begin
      x = 2.0 * PI * (n + 0.5) / CYCLE_POINTS;
      sum += 2.0 * cv(k, v_gate[k] + amplitude * $sin(x), tune) * $cos(x) ** 2;
    end
    return sum / CYCLE_POINTS;
  endfunction

  // Each gate takes the base swing through its c_couple against its varactor,
  // whose capacitance depends on that swing, so the divider is solved by iteration.
  function automatic real gate_amplitude(int k, real tune);
    real base, amplitude;
    base = base_amplitude_0 + base_amplitude_slope * tune;
    amplitude = base / 2.0;
    for (int n = 0; n < GATE_ITERATIONS; n++)
      amplitude = base * c_couple[k] / (c_couple[k] + cv_swing(k, tune, amplitude));
    return amplitude;
  endfunction

  function automatic real tank_frequency(real tune);
    real c_var, c_slices;
    c_slices = 0.0;
    for (int k = 0; k < slices; k++) begin
      c_var = cv_swing(k, tune, gate_amplitude(k, tune));
      c_slices += c_couple[k] * c_var / (c_couple[k] + c_var);
    end
    return 1.0 / (2.0 * PI * $sqrt(l_tank * (c_fixed + c_slices)));
  endfunction

  // S(f): straight lines in dB between the three frequencies, held beyond them
  function automatic real threshold_at(real freq);
    if (freq <= threshold_hz[0]) return threshold_dbm[0];
    if (freq >= threshold_hz[2]) return threshold_dbm[2];
    if (freq <= threshold_hz[1])
      return threshold_dbm[0] + (threshold_dbm[1] - threshold_dbm[0]) * (freq - threshold_hz[0]) / (threshold_hz[1] - threshold_hz[0]);
    return threshold_dbm[1] + (threshold_dbm[2] - threshold_dbm[1]) * (freq - threshold_hz[1]) / (threshold_hz[2] - threshold_hz[1]);
  endfunction

  // Only vtune moves the outputs. always_comb would also wake on every
  // parameter read inside the functions.
  always @(vtune, loaded) begin
    if (loaded) begin
      freq_hz        = tank_frequency(vtune);
      tx_amplitude_v = tx_amplitude_0 + tx_amplitude_slope * vtune;
      tap_dbm        = tap_dbm_0 + tap_dbm_slope * vtune;
      divides        = tap_dbm >= threshold_at(freq_hz);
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
