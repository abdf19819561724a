// Runs the model at the tune voltages listed in +points=FILE, one a line
`timescale 1fs / 1fs

module fleqo_model_tb;

  localparam int EDGES = 200;

  real vtune = 0.0;
  logic lo, div_out, divides;
  real freq_hz, tx_amplitude_v, tap_dbm;

  fleqo_model model (.*);

  // frequency of a clock from its rising edges
  task automatic count(ref logic clock, input int edges, output real measured);
    realtime first;
    @(posedge clock);
    first = $realtime;
    repeat (edges) @(posedge clock);
    measured = edges / (($realtime - first) * 1e-15);
  endtask

  initial begin
    string path;
    int fd, found;
    real point, f_lo, f_div;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "fleqo_model_tb: no +points=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fleqo_model_tb: cannot open %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f\n", point);
      if (found != 1) $fatal(1, "fleqo_model_tb: unreadable line in %s", path);
      vtune = point;
      #100000;
      count(lo, EDGES, f_lo);
      if (divides) count(div_out, EDGES / 4, f_div);
      else f_div = 0.0;
      $display("point vtune %.6f freq_hz %.9e edge_freq_hz %.9e tx_amplitude_v %.6f tap_dbm %.4f divides %0d div_freq_hz %.9e",
               vtune, freq_hz, f_lo, tx_amplitude_v, tap_dbm, divides, f_div);
    end
    $fclose(fd);
    $finish;
  end

endmodule
