// Phase detector: one late or early decision a cycle, with offset, window, noise and pump latency
`timescale 1fs/1fs

module dll_pd_model (
  input  logic tap0,
  input  real  period_s,
  input  int   edges,
  input  real  line_delay_s,
  input  real  edge_ripple_v,
  output logic late,
  output real  error_s,
  output real  tap16_s,
  output int   decisions,
  output logic pump_late,
  output logic pump_valid
);
  import dll_model_pkg::*;

  localparam int HISTORY = 8;

  logic [HISTORY-1:0] history;
  int   seed;
  bit   seeded;
  real  rx_last_s;

  initial begin
    late = 1'b0;
    error_s = 0.0;
    tap16_s = 0.0;
    rx_last_s = 0.0;
    decisions = 0;
    pump_late = 1'b0;
    pump_valid = 1'b0;
    history = '0;
    seeded = 0;
  end

  function automatic real noise_s();
    if (timing_noise_rms == 0.0) return 0.0;
    if (!seeded) begin
      seed = int'(noise_seed);
      seeded = 1;
    end
    // attoseconds keep the integer draw fine enough
    return $dist_normal(seed, 0, int'(timing_noise_rms * 1.0e18)) * 1.0e-18;
  endfunction

  // Cycle n ends at edge n+1: e = t(tap16, n) - t(tap0, n+1). The receiver's supply shift moves
  // both ends of the line, so the detector sees its change from edge n to edge n+1.
  always @(posedge tap0) begin
    real ratio, error_now, offset_error, rx_now_s;
    int  harmonic;
    bit  decision;

    rx_now_s = rx_vdd_sens * edge_ripple_v;
    if (edges > 1) begin
      ratio = line_delay_s / period_s;
      error_now = line_delay_s + tap_offset - period_s + rx_last_s - rx_now_s;
      offset_error = error_now + noise_s() - pd_offset;

      // late below the window, next harmonic above it
      if (ratio < pd_low_edge) begin
        decision = 1'b1;
      end else if (ratio > pd_high_edge) begin
        harmonic = 1 + $ceil(ratio - pd_high_edge);
        decision = offset_error - (harmonic - 1) * period_s > 0.0;
      end else begin
        decision = offset_error > 0.0;
      end

      error_s <= error_now;
      // against input edge n+1, less the nominal receiver and tap buffer delays
      tap16_s <= error_now - tap_offset + rx_now_s + tap_vdd_sens * edge_ripple_v;
      late <= decision;
      decisions <= decisions + 1;

      // pump command for the cycle that starts now: s[n - L]
      history = {history[HISTORY-2:0], decision};
      pump_late <= history[int'(pd_latency) - 1];
      pump_valid <= decisions + 1 >= int'(pd_latency);
    end
    rx_last_s = rx_now_s;
  end

  // one decision every cycle
  always @(negedge tap0)
    assert (edges < 2 || decisions == edges - 1)
      else $error("detector made %0d decisions in %0d cycles", decisions, edges - 1);

endmodule
