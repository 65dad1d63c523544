// Delay line with tap buffers: D(b, vctrl, temp) from the table, scaled by the supply, tap offset added
`timescale 1fs/1fs

module dll_line_model (
  input  logic        tap0,
  input  logic [30:0] c,
  input  logic [14:0] f,
  input  real         vctrl,
  input  real         temp_c,
  input  real         flight_ripple_v,
  output int          band,
  output real         line_delay_s,
  output real         delay_s
);
  import dll_model_pkg::*;

  bit legal;

  initial begin
    band = 0;
    legal = 0;
    line_delay_s = 0.0;
    delay_s = 0.0;
  end

  // b = 16c + f; a thermometer code plus one is a power of two
  always @(c or f) begin
    legal = !$isunknown(c) && !$isunknown(f) && ((c & (c + 31'd1)) == 31'd0) && ((f & (f + 15'd1)) == 15'd0);
    if (legal) band = 16 * $countones(c) + $countones(f);
  end

  always @(band or vctrl or temp_c or flight_ripple_v) begin
    if (loaded) begin
      line_delay_s = line_delay(band, vctrl, temp_c) * (1.0 + line_vdd_sens * flight_ripple_v);
      delay_s = line_delay_s + tap_offset;
    end
  end

  always @(posedge tap0)
    assert (legal) else $error("band lines not a thermometer code: c %b f %b", c, f);

endmodule
