// Cold start of the model and dll_ctrl from reset at one input frequency
`timescale 1fs/1fs

module model_lock_tb;

  logic ckin = 1'b0;
  logic rst_n = 1'bx;
  logic pclk = 1'b0;
  logic presetn = 1'bx;
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0] pre;
  logic cp_en, locked, fail;
  real temp_c = 25.0;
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

  real freq_hz;
  longint period_fs;
  int max_cycles, hold_cycles;
  string out;
  int file;

  int cycle = 0;
  int lock_cycle = -1;
  int held = 0;
  real error_sum = 0.0;
  real error_min = 1.0;
  real error_max = -1.0;

  initial begin
    if (!$value$plusargs("freq_hz=%f", freq_hz)) $fatal(1, "give +freq_hz");
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 8000;
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) hold_cycles = 512;
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;
    if (!$value$plusargs("out=%s", out)) out = "lock.csv";
    period_fs = longint'(1.0e15 / freq_hz);
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
    $fwrite(file, "time_s,band,vctrl,locked,pre,cp_en\n");
  end

  // APB clock near 100 MHz, unrelated to the input
  always #(4_999_999) pclk = ~pclk;

  // reset released after eight input cycles, away from any clock edge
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
      #(period_fs / 2) ckin = 1'b0;
      #(period_fs - period_fs / 2);
    end
  end

  // cycles counted from reset release
  always @(negedge ckin) begin
    if (rst_n) begin
      cycle++;
      if (locked === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
      if (lock_cycle >= 0 && cycle > lock_cycle) begin
        held++;
        error_sum += error_s;
        if (error_s < error_min) error_min = error_s;
        if (error_s > error_max) error_max = error_s;
      end
      if (cycle % 8 == 0)
        $fwrite(file, "%.6e,%0d,%.6f,%0d,%0d,%0d\n", $realtime * 1e-15, core.line.band, vctrl,
                locked === 1'b1, pre, cp_en);
      if (held == hold_cycles || (lock_cycle < 0 && cycle == max_cycles) || fail === 1'b1) finish();
    end
  end

  task automatic finish();
    $fclose(file);
    if (lock_cycle < 0) begin
      $display("lock_cycles = %0d", max_cycles);
      $display("fail = 1");
      $display("fail_cycle = %0d", cycle);
      $display("error_ps = %.4f", error_s * 1e12);
    end else begin
      $display("lock_cycles = %0d", lock_cycle);
      $display("fail = %0d", fail === 1'b1 || locked !== 1'b1);
      $display("error_ps = %.4f", error_sum / held * 1e12);
      $display("dither_pp_ps = %.4f", (error_max - error_min) * 1e12);
    end
    $display("band = %0d", core.line.band);
    $display("vctrl = %.5f", vctrl);
    $finish;
  endtask

endmodule
