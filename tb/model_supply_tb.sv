// Tap-16 excursion of the locked model under sinusoidal ripple on the core supply
`timescale 1fs/1fs

module model_supply_tb;
  import dll_model_pkg::*;

  // We read "10 mV of ripple" as 10 mV amplitude, 20 mV peak to peak.
  localparam real AMPLITUDE_V = 0.010;
  localparam int FREQUENCIES = 10;
  localparam int LOCK_CYCLES = 4096;
  localparam int MIN_SETTLE_CYCLES = 2048;
  localparam int MIN_WINDOW_CYCLES = 2048;
  localparam int MIN_PERIODS = 4;
  localparam real PI = 3.14159265358979;

  // 500 MHz is a third of 1.5 GHz, so every edge would see the same three phases of the ripple and
  // the figure would hang on its starting phase. 499 MHz walks through every phase instead.
  function automatic real target_mhz(int k);
    case (k)
      0: return 1.0;
      1: return 2.0;
      2: return 5.0;
      3: return 10.0;
      4: return 20.0;
      5: return 50.0;
      6: return 100.0;
      7: return 200.0;
      8: return 350.0;
      default: return 499.0;
    endcase
  endfunction

  logic ckin = 1'b0;
  logic [30:0] c;
  logic [14:0] f;
  logic cp_en = 1'b1;
  real temp_c = 25.0;
  real ripple_v = 0.0;
  logic late_seen, early_seen, guard, cmp_hi, cmp_lo, clk_div, late;
  real vctrl, delay_s, error_s, tap16_s;
  int decisions;

  dll_core_model core (.ckin, .c, .f, .pre(2'd0), .cp_en, .temp_c, .supply_ripple_v(ripple_v),
                       .locked(1'b0), .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo, .clk_div, .late,
                       .vctrl, .delay_s, .error_s, .tap16_s, .decisions);

  real freq_hz, period_s, vlock, amplitude_v;
  real ripple_hz = 0.0;
  real ripple_start_s = 0.0;
  int band;

  function automatic real ripple_at(real t_s);
    return ripple_hz > 0.0 ? amplitude_v * $sin(2.0 * PI * ripple_hz * (t_s - ripple_start_s)) : 0.0;
  endfunction

  // One input cycle. The supply is set 1 fs ahead of each input edge, so the model's sample at
  // the edge never races the change. tap16_s is read half a period in, where it holds the cycle
  // that ended at this cycle's edge.
  task automatic cycle(output real tap16_read);
    int half_fs = int'(period_s * 0.5e15);
    ckin = 1'b1;
    #(half_fs - 1);
    tap16_read = tap16_s;
    ripple_v = ripple_at(($realtime + 1) * 1.0e-15);
    #1 ckin = 1'b0;
    #(half_fs - 1);
    ripple_v = ripple_at(($realtime + 1) * 1.0e-15);
    #1;
  endtask

  initial begin
    real best, tap16_read, low, high, worst, worst_mhz, cycles_per_period, mhz;
    int settle, window, periods, only_mhz, enable, count;
    if (!$value$plusargs("freq_hz=%f", freq_hz)) freq_hz = 1.5e9;
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) amplitude_v = AMPLITUDE_V;
    if (!$value$plusargs("ripple_mhz=%d", only_mhz)) only_mhz = 0;
    if (!$value$plusargs("cp_en=%d", enable)) enable = 1;
    cp_en = enable != 0;
    period_s = 1.0 / freq_hz;
    if (only_mhz < 0 || only_mhz * 1.0e6 >= freq_hz / 2.0)
      $fatal(1, "ripple_mhz = %0d is not between 0 and half the input frequency", only_mhz);
    count = only_mhz != 0 ? 1 : FREQUENCIES;
    #10000;
    if (!supply_known) $fatal(1, "the parameter set has no supply sensitivities");
    // Noise off: the excursion of a noiseless run is the deterministic ripple response.
    timing_noise_rms = 0.0;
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

    for (int n = 0; n < LOCK_CYCLES; n++) cycle(tap16_read);

    worst = -1.0;
    worst_mhz = 0.0;
    for (int k = 0; k < count; k++) begin
      mhz = only_mhz != 0 ? real'(only_mhz) : target_mhz(k);

      // settle on the new ripple, then whole ripple periods
      ripple_hz = mhz * 1.0e6;
      ripple_start_s = $realtime * 1.0e-15;
      cycles_per_period = freq_hz / ripple_hz;
      settle = int'($ceil(3.0 * cycles_per_period));
      if (settle < MIN_SETTLE_CYCLES) settle = MIN_SETTLE_CYCLES;
      periods = int'($ceil(MIN_WINDOW_CYCLES / cycles_per_period));
      if (periods < MIN_PERIODS) periods = MIN_PERIODS;
      window = int'(periods * cycles_per_period + 0.5);
      for (int n = 0; n < settle; n++) cycle(tap16_read);

      low = 1.0;
      high = -1.0;
      for (int n = 0; n < window; n++) begin
        cycle(tap16_read);
        if (tap16_read < low) low = tap16_read;
        if (tap16_read > high) high = tap16_read;
      end
      $display("supply_pp_%0dmhz = %.4f", int'(mhz), (high - low) * 1e12);
      if (high - low > worst) begin
        worst = high - low;
        worst_mhz = mhz;
      end
    end

    $display("band = %0d", band);
    $display("vlock = %.4f", vlock);
    $display("vctrl_end = %.4f", vctrl);
    $display("supply_amplitude_mv = %.2f", amplitude_v * 1e3);
    $display("supply_worst_mhz = %.0f", worst_mhz);
    $display("supply_jitter_pp_ps = %.4f", worst * 1e12);
    $finish;
  end

endmodule
