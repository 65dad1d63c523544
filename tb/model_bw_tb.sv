// Jitter transfer of the model with the band fixed at the lock point: period modulation to D
`timescale 1fs/1fs

module model_bw_tb;
  import dll_model_pkg::*;

  // A bang-bang loop's gain falls as the error it sees grows, so its bandwidth rises as the
  // modulation shrinks. We take 1 ps, about the IP's own rms jitter at tap 16 in the jitter
  // budget (1.14 ps), so the detector sees an input of the size its own noise gives it, and
  // repeat at 0.25 ps as the small-signal case. Both can be changed by plusargs.
  localparam real AMPLITUDE_PS = 1.0;
  localparam real SMALL_AMPLITUDE_PS = 0.25;
  localparam int POINTS = 13;
  localparam int SETTLE_CYCLES = 4096;

  function automatic real target_mhz(int k);
    case (k)
      0: return 1.0;
      1: return 2.0;
      2: return 5.0;
      3: return 10.0;
      4: return 20.0;
      5: return 30.0;
      6: return 40.0;
      7: return 50.0;
      8: return 70.0;
      9: return 100.0;
      10: return 150.0;
      11: return 200.0;
      default: return 300.0;
    endcase
  endfunction

  logic ckin = 1'b0;
  logic [30:0] c;
  logic [14:0] f;
  real temp_c = 25.0;
  logic late_seen, early_seen, guard, cmp_hi, cmp_lo, clk_div, late;
  real vctrl, delay_s, error_s;
  int decisions;

  dll_core_model core (.ckin, .c, .f, .pre(2'd0), .cp_en(1'b1), .temp_c, .locked(1'b0), .late_seen,
                       .early_seen, .guard, .cmp_hi, .cmp_lo, .clk_div, .late, .vctrl, .delay_s,
                       .error_s, .decisions);

  real freq_hz, period_s, vlock;
  int min_cycles;
  real amplitude_ps, small_amplitude_ps;
  real amplitude_s [0:1];
  int band;
  real edge_s;
  real transfer [0:1][0:POINTS-1];
  real bandwidth [0:1];

  // One input cycle: edge at edge_s, D read at the falling edge, next edge after period.
  task automatic cycle(real next_edge_s, output real delay_read);
    ckin = 1'b1;
    #((next_edge_s - edge_s) * 0.5e15) ckin = 1'b0;
    delay_read = delay_s;
    #((next_edge_s - edge_s) * 0.5e15);
    edge_s = next_edge_s;
  endtask

  // Modulated edges at whole-period counts; |D^| / |T^| from the DFT at f_m
  task automatic measure(real amplitude, int length, output real gain);
    real d_re, d_im, t_re, t_im, delay_read, phase, next_edge, period_now, start;
    int periods, total;
    periods = (min_cycles + length - 1) / length;
    if (periods < 4) periods = 4;
    total = 2 * length + periods * length;
    start = edge_s;
    d_re = 0.0; d_im = 0.0; t_re = 0.0; t_im = 0.0;
    for (int n = 0; n < total; n++) begin
      next_edge = start + (n + 1) * period_s + amplitude * $sin(2.0 * 3.14159265358979 * (n + 1) / length);
      period_now = next_edge - edge_s;
      cycle(next_edge, delay_read);
      if (n >= 2 * length) begin
        phase = 2.0 * 3.14159265358979 * n / length;
        d_re += delay_read * $cos(phase);
        d_im -= delay_read * $sin(phase);
        t_re += period_now * $cos(phase);
        t_im -= period_now * $sin(phase);
      end
    end
    gain = $sqrt(d_re * d_re + d_im * d_im) / $sqrt(t_re * t_re + t_im * t_im);
  endtask

  // -3 dB point, interpolated in log frequency. The search runs down from the top, because
  // at low f_m a noiseless loop's limit cycle swamps the small period modulation.
  function automatic real crossing(int set);
    real level = 1.0 / $sqrt(2.0);
    real low, high, fraction;
    if (transfer[set][POINTS - 1] >= level) return -1.0;
    for (int k = POINTS - 1; k > 0; k--)
      if (transfer[set][k - 1] >= level) begin
        low = transfer[set][k - 1];
        high = transfer[set][k];
        fraction = (low - level) / (low - high);
        return $exp($ln(target_mhz(k - 1)) + fraction * ($ln(target_mhz(k)) - $ln(target_mhz(k - 1))));
      end
    return -1.0;
  endfunction

  initial begin
    real delay_read, best;
    int length;
    if (!$value$plusargs("freq_hz=%f", freq_hz)) $fatal(1, "give +freq_hz");
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;

    // With timing noise in the parameters the fit needs more cycles, about (noise / T^)^2.
    if (!$value$plusargs("min_cycles=%d", min_cycles)) min_cycles = 4096;
    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = AMPLITUDE_PS;
    if (!$value$plusargs("small_amplitude_ps=%f", small_amplitude_ps)) small_amplitude_ps = SMALL_AMPLITUDE_PS;
    amplitude_s[0] = amplitude_ps * 1.0e-12;
    amplitude_s[1] = small_amplitude_ps * 1.0e-12;
    period_s = 1.0 / freq_hz;
    #10000;
    edge_s = 10.0e-12;
    if (!$value$plusargs("vlock=%f", vlock)) vlock = vpm;

    // lock point: the band whose D at vlock is nearest T
    band = 0;
    best = 1.0;
    for (int b = 0; b < BANDS; b++)
      if ($abs(line_delay(b, vlock, temp_c) - period_s) < best) begin
        best = $abs(line_delay(b, vlock, temp_c) - period_s);
        band = b;
      end
    c = 31'((64'd1 << (band / 16)) - 1);
    f = 15'((32'd1 << (band % 16)) - 1);
    core.pump.vctrl = vlock;

    for (int n = 0; n < SETTLE_CYCLES; n++) cycle(edge_s + period_s, delay_read);

    for (int set = 0; set < 2; set++) begin
      for (int k = 0; k < POINTS; k++) begin
        length = int'(freq_hz / (target_mhz(k) * 1.0e6) + 0.5);
        measure(amplitude_s[set], length, transfer[set][k]);
        $display("%s%0dmhz = %.4f", set == 0 ? "transfer_" : "transfer_small_", int'(target_mhz(k)),
                 transfer[set][k]);
      end
      bandwidth[set] = crossing(set);
      if (bandwidth[set] < 0.0)
        $fatal(1, "no -3 dB crossing between %g and %g MHz", target_mhz(0), target_mhz(POINTS - 1));
    end

    $display("band = %0d", band);
    $display("vlock = %.4f", vlock);
    $display("vctrl_end = %.4f", vctrl);
    $display("bw_min_cycles = %0d", min_cycles);
    $display("bw_amplitude_ps = %.3f", amplitude_s[0] * 1e12);
    $display("bandwidth_mhz = %.2f", bandwidth[0]);
    $display("bw_small_amplitude_ps = %.3f", amplitude_s[1] * 1e12);
    $display("bandwidth_small_mhz = %.2f", bandwidth[1]);
    $finish;
  end

endmodule
