// Real-number model of the DLL's analog core, stepped once per input edge
`timescale 1fs/1fs

module dll_core_model (
  input  logic        ckin,
  input  logic [30:0] c,
  input  logic [14:0] f,
  input  logic [1:0]  pre,
  input  logic        cp_en,
  input  real         temp_c,
  // Core supply less the parameter file's vdd. The model samples it at every rising and falling
  // input edge, so a testbench must hold it steady across each edge.
  input  real         supply_ripple_v = 0.0,
  input  logic        locked,
  output logic        late_seen, early_seen, guard, cmp_hi, cmp_lo, clk_div,
  output logic        late,
  output real         vctrl,
  output real         delay_s,
  output real         error_s,
  output real         tap16_s,
  output int          decisions
);
  import dll_model_pkg::*;

  logic tap0, pump_late, pump_valid, run;
  real  period_s, clock_period_s, line_delay_s, current_a;
  real  edge_ripple_v = 0.0;
  real  flight_ripple_v = 0.0;
  int   edges, band;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=PATH");
    load(path);
  end

  // Supply samples. The receiver and tap buffers see the supply at the input edge, and the line
  // sees it half a period on, when the edge is halfway down a locked line.
  always @(posedge ckin) begin
    if (supply_ripple_v != 0.0 && loaded && !supply_known)
      $fatal(1, "supply ripple on a parameter set without supply sensitivities");
    edge_ripple_v = supply_ripple_v;
  end

  always @(negedge ckin) flight_ripple_v = supply_ripple_v;

  dll_rx_model rx (.ckin, .tap0, .period_s, .clock_period_s, .edges);

  dll_line_model line (.tap0, .c, .f, .vctrl, .temp_c, .flight_ripple_v, .band, .line_delay_s, .delay_s);

  dll_pd_model pd (.tap0, .period_s, .edges, .line_delay_s, .edge_ripple_v, .late, .error_s, .tap16_s,
                   .decisions, .pump_late, .pump_valid);

  dll_pump_model pump (.tap0, .line_delay_s, .period_s, .edges, .pre, .cp_en, .pump_late, .pump_valid,
                       .temp_c, .vctrl, .current_a, .run);

  dll_div_model div (.tap0, .clk_div);

  dll_flags_model flags (.tap0, .clk_div, .decisions, .late, .line_delay_s, .period_s,
                         .late_seen, .early_seen, .guard);

  dll_cmp_model cmp (.clk_div, .vctrl, .cmp_hi, .cmp_lo);

  // Line inside the detector's window while locked, judged once a divided cycle against the mean
  // input period of its eight cycles, so that one missing input edge does not trip it. A gap
  // counts with the clock's own period, which the receiver holds through it, because the first
  // cycle after a pause spans the whole pause. The logic takes up to WINDOW_GRACE divided cycles
  // to clear locked once the line has left (4 with the guard low, one to register the flags and
  // one to sample them), so only a longer run of cycles outside is an error.
  localparam int WINDOW_GRACE = 6;

  real window_period_sum = 0.0;
  real window_delay_sum = 0.0;
  int  window_samples = 0;
  int  window_outside = 0;

  always @(negedge tap0)
    if (clock_period_s > 0.0) begin
      window_period_sum += clock_period_s;
      window_delay_sum += line_delay_s;
      window_samples++;
    end

  always @(posedge clk_div) begin
    real period_mean, delay_mean;
    if (window_samples > 0) begin
      period_mean = window_period_sum / window_samples;
      delay_mean = window_delay_sum / window_samples;
      if (delay_mean > 0.5 * period_mean && delay_mean < 1.5 * period_mean)
        window_outside = 0;
      else
        window_outside++;
      if (locked === 1'b1 && window_outside > WINDOW_GRACE)
        $error("locked for %0d divided cycles with D = %g ps at a mean T of %g ps", window_outside,
               delay_mean * 1e12, period_mean * 1e12);
    end
    window_period_sum = 0.0;
    window_delay_sum = 0.0;
    window_samples = 0;
  end

  // The table holds D flat past its ends, so a loop locked out there has no gain and its result
  // means nothing. Report the first excursion of each lock only, because a loop locked at the
  // edge of the table crosses it on every dither.
  logic table_reported = 1'b0;

  always @(negedge tap0) begin
    if (locked !== 1'b1) begin
      table_reported = 1'b0;
    end else if (!table_reported && (vctrl < line_v[0] || vctrl > line_v[line_nv - 1])) begin
      table_reported = 1'b1;
      $error("locked with vctrl = %.4f V outside the line table (%.4f to %.4f V)",
             vctrl, line_v[0], line_v[line_nv - 1]);
    end
  end

endmodule
