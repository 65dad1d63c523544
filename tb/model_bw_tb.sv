// Jitter transfer of the model with the band fixed at the lock point: period modulation to D
`timescale 1fs/1fs

module model_bw_tb;
  import dll_model_pkg::*;

  // The input period is modulated by a fixed amplitude at every point, so the error that the
  // detector sees stays below its own timing noise from the parameters (0.65 ps rms at ss) and the
  // bang-bang loop answers in its small-signal regime at every modulation frequency. A fixed phase
  // amplitude would leave the low points buried in the loop's own wander.
  localparam real PERIOD_AMPLITUDE_PS = 0.25;
  localparam int POINTS = 13;
  localparam int SETTLE_CYCLES = 4096;
  localparam real PI = 3.14159265358979;
  localparam real UNCERTAINTY = 0.1;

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

  real freq_hz, period_s, vlock, window_point;
  int min_cycles, max_point_cycles;
  real wander_s;
  bit  measured [0:POINTS-1];
  real amplitude_ps, amplitude_s;
  int band;
  real edge_s;
  real transfer [0:POINTS-1];
  real bandwidth;

  // One input cycle: edge at edge_s, D read at the falling edge, next edge after period.
  task automatic cycle(real next_edge_s, output real delay_read);
    ckin = 1'b1;
    #((next_edge_s - edge_s) * 0.5e15) ckin = 1'b0;
    delay_read = delay_s;
    #((next_edge_s - edge_s) * 0.5e15);
    edge_s = next_edge_s;
  endtask

  // Modulated edges at whole-period counts; |D^| / |T^| from the DFT at f_m. The bins next to
  // f_m (two either side) hold no modulation, so their mean |D^| over |T^| is the uncertainty.
  task automatic measure(real period_amplitude_in, int length, int cycles, output real gain, output real uncertainty);
    real re [0:4];
    real im [0:4];
    real t_re, t_im, delay_read, phase, next_edge, period_now, start, period_amplitude, spread, amplitude;
    int periods, total, window;
    periods = (cycles + length - 1) / length;
    if (periods < 4) periods = 4;
    window = periods * length;
    total = 2 * length + window;
    start = edge_s;
    amplitude = period_amplitude_in / (2.0 * $sin(PI / length));
    t_re = 0.0;
    t_im = 0.0;
    for (int j = 0; j < 5; j++) begin
      re[j] = 0.0;
      im[j] = 0.0;
    end
    for (int n = 0; n < total; n++) begin
      next_edge = start + (n + 1) * period_s + amplitude * $sin(2.0 * PI * (n + 1) / length);
      period_now = next_edge - edge_s;
      cycle(next_edge, delay_read);
      if (n >= 2 * length) begin
        for (int j = 0; j < 5; j++) begin
          phase = 2.0 * PI * real'(n) * (periods + j - 2) / window;
          re[j] += delay_read * $cos(phase);
          im[j] -= delay_read * $sin(phase);
        end
        phase = 2.0 * PI * n / length;
        t_re += period_now * $cos(phase);
        t_im -= period_now * $sin(phase);
      end
    end
    period_amplitude = $sqrt(t_re * t_re + t_im * t_im);
    gain = $sqrt(re[2] * re[2] + im[2] * im[2]) / period_amplitude;
    spread = 0.0;
    for (int j = 0; j < 5; j++)
      if (j != 2) spread += $sqrt(re[j] * re[j] + im[j] * im[j]) / 4.0;
    uncertainty = spread / period_amplitude;
  endtask

  // -3 dB point, interpolated in log frequency between measured points. The search runs down
  // from the top, because the low points carry the most noise.
  function automatic real crossing();
    real level = 1.0 / $sqrt(2.0);
    real low, high, fraction;
    int above = -1;
    for (int k = POINTS - 1; k >= 0; k--) begin
      if (measured[k]) begin
        if (transfer[k] >= level) begin
          if (above < 0) return -1.0;
          low = transfer[k];
          high = transfer[above];
          fraction = (low - level) / (low - high);
          return $exp($ln(target_mhz(k)) + fraction * ($ln(target_mhz(above)) - $ln(target_mhz(k))));
        end
        above = k;
      end
    end
    return -1.0;
  endfunction

  initial begin
    real delay_read, best, uncertainty, predicted;
    int length, needed;
    bit tried_all;
    if (!$value$plusargs("freq_hz=%f", freq_hz)) $fatal(1, "give +freq_hz");
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;

    if (!$value$plusargs("min_cycles=%d", min_cycles)) min_cycles = 4096;
    if (!$value$plusargs("max_point_cycles=%d", max_point_cycles)) max_point_cycles = 32768;
    if (!$value$plusargs("amplitude_ps=%f", amplitude_ps)) amplitude_ps = PERIOD_AMPLITUDE_PS;
    amplitude_s = amplitude_ps * 1.0e-12;
    period_s = 1.0 / freq_hz;
    #10000;
    edge_s = 10.0e-12;
    // Lock point as a fraction of the usable window from its slow end (vlo + 10 mV). The pump
    // step peaks in the lower half, where Kd is steep and Icp has not yet fallen away.
    if (!$value$plusargs("window_point=%f", window_point)) window_point = 0.5;
    if (!$value$plusargs("vlock=%f", vlock)) vlock = vlo + 0.010 + window_point * (vhi - vlo - 0.020);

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

    // settle, then the rms wander of D over the second half
    begin
      real sum, squares;
      sum = 0.0;
      squares = 0.0;
      for (int n = 0; n < SETTLE_CYCLES; n++) begin
        cycle(edge_s + period_s, delay_read);
        if (n >= SETTLE_CYCLES / 2) begin
          sum += delay_read;
          squares += delay_read * delay_read;
        end
      end
      sum = sum / (SETTLE_CYCLES / 2);
      wander_s = squares / (SETTLE_CYCLES / 2) - sum * sum;
      wander_s = wander_s > 0.0 ? $sqrt(wander_s) : 0.0;
      if (wander_s < 1.0e-15) wander_s = 1.0e-15;
    end

    for (int k = 0; k < POINTS; k++) begin
      length = int'(freq_hz / (target_mhz(k) * 1.0e6) + 0.5);
      needed = min_cycles;
      measured[k] = 0;
      tried_all = 0;

      // The uncertainty falls as one over the root of the count, so the next try is sized from
      // the last one. A point that would need far more than max_point_cycles is left out.
      while (!measured[k] && !tried_all) begin
        measure(amplitude_s, length, needed, transfer[k], uncertainty);
        predicted = needed * 1.5 * (uncertainty / UNCERTAINTY) ** 2;
        if (uncertainty <= UNCERTAINTY) measured[k] = 1;
        else if (needed >= max_point_cycles || predicted > 4.0 * max_point_cycles) tried_all = 1;
        else needed = predicted > 2 * needed ? (predicted < max_point_cycles ? int'(predicted) : max_point_cycles)
                                             : (2 * needed < max_point_cycles ? 2 * needed : max_point_cycles);
      end
      if (measured[k]) $display("transfer_%0dmhz = %.4f", int'(target_mhz(k)), transfer[k]);
      else $display("# transfer_%0dmhz not measured within %0d cycles", int'(target_mhz(k)), max_point_cycles);
    end
    bandwidth = crossing();
    if (bandwidth < 0.0)
      $fatal(1, "no -3 dB crossing among the measured points from %g to %g MHz", target_mhz(0),
             target_mhz(POINTS - 1));

    $display("band = %0d", band);
    $display("vlock = %.4f", vlock);
    $display("vctrl_end = %.4f", vctrl);
    $display("bw_min_cycles = %0d", min_cycles);
    $display("bw_wander_ps = %.4f", wander_s * 1e12);
    $display("bw_amplitude_ps = %.3f", amplitude_s * 1e12);
    $display("bw_noise_ps = %.3f", timing_noise_rms * 1e12);
    $display("bandwidth_mhz = %.2f", bandwidth);
    $finish;
  end

endmodule
