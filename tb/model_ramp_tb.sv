// Model and dll_ctrl locked, then a 165 C temperature ramp in 100 us
`timescale 1fs/1fs

module model_ramp_tb;

  localparam real RAMP_S = 100.0e-6;
  localparam real SPAN_C = 165.0;

  logic ckin = 1'b0;
  logic rst_n = 1'bx;
  logic pclk = 1'b0;
  logic presetn = 1'bx;
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0] pre;
  logic cp_en, locked, fail;
  real temp_c;
  logic late_seen, early_seen, guard, cmp_hi, cmp_lo, clk_div, late;
  real vctrl, delay_s, error_s;
  int decisions;
  logic [31:0] prdata;
  logic pready, pslverr;

  dll_core_model core (.ckin, .c, .f, .pre, .cp_en, .temp_c, .locked, .late_seen, .early_seen,
                       .guard, .cmp_hi, .cmp_lo, .clk_div, .late, .vctrl, .delay_s, .error_s,
                       .decisions);

  dll_ctrl ctrl (.clk_div, .rst_n, .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo, .c, .f, .pre,
                 .cp_en, .locked, .fail, .pclk, .presetn, .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
                 .paddr(5'd0), .pwdata(32'd0), .prdata, .pready, .pslverr);

  real freq_hz, temp_start, input_duty;
  longint period_fs, high_fs;
  int direction, max_cycles, settle_cycles;
  string out;
  int file;

  int cycle = 0;
  int lock_cycle = -1;
  int ramp_cycles;
  int ramp_cycle = 0;
  realtime ramp_start;
  int drops = 0;
  int band_changes = 0;
  int band_start, band_last;
  real worst = 0.0;
  logic locked_last = 1'b1;

  initial begin
    if (!$value$plusargs("freq_hz=%f", freq_hz)) $fatal(1, "give +freq_hz");
    if (!$value$plusargs("dir=%d", direction)) direction = 1;
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 8000;
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 512;
    if (!$value$plusargs("out=%s", out)) out = "ramp.csv";
    if (!$value$plusargs("input_duty=%f", input_duty)) input_duty = 0.5;
    if (direction != 1 && direction != -1) $fatal(1, "+dir must be 1 or -1");
    if (!(input_duty > 0.0 && input_duty < 1.0)) $fatal(1, "+input_duty must lie between 0 and 1");
    temp_start = direction > 0 ? -40.0 : 125.0;
    temp_c = temp_start;
    period_fs = longint'(1.0e15 / freq_hz);
    high_fs = longint'($floor(input_duty * period_fs));
    ramp_cycles = int'(RAMP_S * freq_hz);
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
    $fwrite(file, "time_s,temp_c,band,vctrl,locked,error_s\n");
  end

  always #(4_999_999) pclk = ~pclk;

  // power-on reset: a falling edge at 1 fs, so that asynchronous resets see it
  initial begin
    #1;
    rst_n = 1'b0;
    presetn = 1'b0;
    #9999;
    repeat (8) @(posedge ckin);
    #(period_fs / 4);
    rst_n = 1'b1;
    presetn = 1'b1;
  end

  initial begin
    #10000;
    forever begin
      ckin = 1'b1;
      #(high_fs) ckin = 1'b0;
      #(period_fs - high_fs);
    end
  end

  // lock, settle, then ramp; temperature moves on the falling edge, away from the model's steps
  always @(negedge ckin) begin
    if (rst_n) begin
      cycle++;
      if (locked === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
      if (lock_cycle < 0 && cycle == max_cycles) $fatal(1, "no lock in %0d cycles before the ramp", max_cycles);
      if (fail === 1'b1) $fatal(1, "dll_ctrl failed before or during the ramp");

      if (lock_cycle >= 0 && cycle == lock_cycle + settle_cycles) begin
        ramp_start = $realtime;
        band_start = core.line.band;
        band_last = band_start;
      end

      if (lock_cycle >= 0 && cycle > lock_cycle + settle_cycles) begin
        ramp_cycle++;

        // Temperature moves every eighth cycle, by under 0.01 C, because every change costs the
        // line model a table look-up.
        if (ramp_cycle % 8 == 0 || ramp_cycle == ramp_cycles)
          temp_c = temp_start + direction * SPAN_C * ($realtime - ramp_start) * 1.0e-15 / RAMP_S;
        if ($abs(error_s) > worst) worst = $abs(error_s);
        if (locked_last === 1'b1 && locked !== 1'b1) drops++;
        locked_last = locked;
        if (core.line.band != band_last) band_changes++;
        band_last = core.line.band;
        if (ramp_cycle % 64 == 0)
          $fwrite(file, "%.6e,%.3f,%0d,%.6f,%0d,%.4e\n", $realtime * 1e-15, temp_c, core.line.band, vctrl,
                  locked === 1'b1, error_s);
        if (ramp_cycle == ramp_cycles) finish();
      end
    end
  end

  task automatic finish();
    $fclose(file);
    $display("lock_cycles = %0d", lock_cycle);
    $display("ramp_cycles = %0d", ramp_cycles);
    $display("ramp_lock_drops = %0d", drops);
    $display("ramp_tap16_ps = %.4f", worst * 1e12);
    $display("ramp_band_changes = %0d", band_changes);
    $display("band_start = %0d", band_start);
    $display("band_end = %0d", core.line.band);
    $display("temp_end_c = %.2f", temp_c);
    $finish;
  endtask

endmodule
