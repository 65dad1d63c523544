// Analog model alone: a step of the input period, taken from a given vctrl
`timescale 1fs/1fs

module model_step_tb;
  import dll_model_pkg::*;

  logic ckin = 1'b0;
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0] pre = 2'd0;
  logic cp_en = 1'b1;
  real temp_c = 25.0;
  logic late_seen, early_seen, guard, cmp_hi, cmp_lo, clk_div, late;
  real vctrl, delay_s, error_s;
  int decisions;

  dll_core_model dut (.ckin, .c, .f, .pre, .cp_en, .temp_c, .locked(1'b0), .late_seen, .early_seen,
                      .guard, .cmp_hi, .cmp_lo, .clk_div, .late, .vctrl, .delay_s, .error_s, .decisions);

  int band, cycles, step_cycle, pause_cycle;
  longint period_fs, step_fs, pause_fs;
  real vstart;
  string out;
  int file;
  int edge_count = 0;
  int late_count = 0;
  real vctrl_cycle, delay_cycle;
  int divided = 0;
  int guarded = 0;
  int both_flags = 0;
  realtime edge_time;

  // a pause of the input makes one cycle longer by pause_fs
  function automatic longint period_of(int cycle);
    return (cycle < step_cycle ? period_fs : period_fs + step_fs) + (cycle == pause_cycle ? pause_fs : 0);
  endfunction

  // settings
  initial begin
    if (!$value$plusargs("band=%d", band)) $fatal(1, "give +band");
    if (!$value$plusargs("vstart=%f", vstart)) $fatal(1, "give +vstart");
    if (!$value$plusargs("period_fs=%d", period_fs)) $fatal(1, "give +period_fs");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "give +out");
    if (!$value$plusargs("step_fs=%d", step_fs)) step_fs = 0;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = cycles;
    if (!$value$plusargs("pause_fs=%d", pause_fs)) pause_fs = 0;
    if (!$value$plusargs("pause_cycle=%d", pause_cycle)) pause_cycle = -1;
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 25.0;
    if (band < 0 || band > 511) $fatal(1, "band %0d outside 0..511", band);
    c = 31'((64'd1 << (band / 16)) - 1);
    f = 15'((32'd1 << (band % 16)) - 1);
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
    $fwrite(file, "cycle,time_s,period_s,delay_s,error_s,late,vctrl\n");
  end

  // start vctrl after the model has cleared it
  initial #1 dut.pump.vctrl = vstart;

  // forwarded clock, cycle n from edge n to edge n+1
  initial begin
    longint period, high;
    #10000;
    for (int n = 0; n <= cycles; n++) begin
      period = period_of(n);
      // the input stops low after a normal high time
      high = (period - (n == pause_cycle ? pause_fs : 0)) / 2;
      ckin = 1'b1;
      #(high) ckin = 1'b0;
      #(period - high);
    end
    ckin = 1'b1;
    #(period_fs / 2);
    $fclose(file);
    $display("cycles = %0d", cycles);
    $display("vctrl_start = %.6f", vstart);
    $display("vctrl_end = %.6f", vctrl);
    $display("error_end_ps = %.4f", error_s * 1e12);
    $display("late_fraction = %.4f", real'(late_count) / cycles);
    $display("guard_fraction = %.4f", divided > 0 ? real'(guarded) / divided : 0.0);
    $display("both_flags_fraction = %.4f", divided > 0 ? real'(both_flags) / divided : 0.0);
    $finish;
  end

  // After edge n+1 the model holds e[n] and s[n], while vctrl and D have moved on to cycle n+1.
  always @(negedge ckin) begin
    if (edge_count > 0 && edge_count <= cycles) begin
      $fwrite(file, "%0d,%.6e,%.6e,%.6e,%.6e,%0d,%.9f\n", edge_count - 1, edge_time * 1e-15,
              period_of(edge_count - 1) * 1e-15, delay_cycle, error_s, late, vctrl_cycle);
      late_count += late;
    end
    vctrl_cycle = vctrl;
    delay_cycle = delay_s;
    edge_time = $realtime;
    edge_count++;
  end

  // flags as the logic reads them, from the second divided cycle on
  always @(negedge clk_div) begin
    if (edge_count > 16) begin
      divided++;
      guarded += guard;
      both_flags += late_seen && early_seen;
    end
  end

endmodule
