// The model's D(b, vctrl, temp) and its slope at evenly spaced vctrl points
`timescale 1fs/1fs

module model_line_tb;
  import dll_model_pkg::*;

  string path;
  int band, count;
  real temp_c, v_low, v_high, v, step;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "give +params");
    if (!$value$plusargs("band=%d", band)) $fatal(1, "give +band");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "give +temp");
    if (!$value$plusargs("v_low=%f", v_low) || !$value$plusargs("v_high=%f", v_high))
      $fatal(1, "give +v_low and +v_high");
    if (!$value$plusargs("count=%d", count) || count < 2) $fatal(1, "give +count of at least 2");
    load(path);

    // Kd by a central difference over 1 uV, far below the table's spacing
    step = (v_high - v_low) / (count - 1);
    for (int k = 0; k < count; k++) begin
      v = v_low + k * step;
      $display("delay_%0d = %.12e", k, line_delay(band, v, temp_c));
      $display("kd_%0d = %.12e", k, (line_delay(band, v - 0.5e-6, temp_c) - line_delay(band, v + 0.5e-6, temp_c)) / 1e-6);
    end
    $finish;
  end
endmodule
