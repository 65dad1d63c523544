// Delay line with tap buffers: D(b, vctrl, temp) from the table, tap offset added
`timescale 1fs/1fs

module dll_line_model (
  input  logic        tap0,
  input  logic [30:0] c,
  input  logic [14:0] f,
  input  real         vctrl,
  input  real         temp_c,
  output int          band,
  output real         line_delay_s,
  output real         delay_s
);
  import dll_model_pkg::*;

  function automatic bit thermometer(logic [30:0] lines, int width);
    for (int j = 1; j < width; j++)
      if (lines[j] && !lines[j - 1]) return 0;
    return 1;
  endfunction

  function automatic int ones(logic [30:0] lines, int width);
    int count = 0;
    for (int j = 0; j < width; j++) count += lines[j];
    return count;
  endfunction

  initial begin
    band = 0;
    line_delay_s = 0.0;
    delay_s = 0.0;
  end

  // b = 16c + f
  always @(c or f) begin
    if (!$isunknown(c) && !$isunknown(f)) band = 16 * ones(c, 31) + ones({16'b0, f}, 15);
  end

  always @(band or vctrl or temp_c) begin
    if (loaded) begin
      line_delay_s = line_delay(band, vctrl, temp_c);
      delay_s = line_delay_s + tap_offset;
    end
  end

  // band lines legal at every edge
  always @(posedge tap0) begin
    assert (!$isunknown(c) && !$isunknown(f))
      else $error("band lines unknown: c %b f %b", c, f);
    assert (thermometer(c, 31) && thermometer({16'b0, f}, 15))
      else $error("band lines not a thermometer code: c %b f %b", c, f);
  end

endmodule
