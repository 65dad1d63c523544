// Flags of the divided cycle: any late, any early, and the harmonic guard, registered on clk_div
`timescale 1fs/1fs

module dll_flags_model (
  input  logic tap0,
  input  logic clk_div,
  input  int   decisions,
  input  logic late,
  input  real  line_delay_s,
  input  real  period_s,
  output logic late_seen,
  output logic early_seen,
  output logic guard
);
  import dll_model_pkg::*;

  bit any_late, any_early, guard_held;
  int counted;

  initial begin
    late_seen = 1'b0;
    early_seen = 1'b0;
    guard = 1'b0;
    any_late = 0;
    any_early = 0;
    guard_held = 1;
    counted = 0;
  end

  // Tap k is high when its last rising edge, k D/16 after a tap0 edge, is less than duty T ago
  function automatic bit tap_high(int k, real ratio);
    real phase = -k * ratio / 16.0;
    phase = phase - $floor(phase);
    return phase < rx_duty;
  endfunction

  always @(posedge tap0) begin
    real ratio;

    // decisions seen since the last edge
    if (decisions != counted) begin
      if (late) any_late = 1;
      else any_early = 1;
      counted = decisions;
    end

    if (period_s > 0.0) begin
      ratio = line_delay_s / period_s;
      if (tap_high(4, ratio) || !tap_high(12, ratio)) guard_held = 0;
    end else begin
      guard_held = 0;
    end
  end

  always @(posedge clk_div) begin
    late_seen <= any_late;
    early_seen <= any_early;
    guard <= guard_held;
    any_late = 0;
    any_early = 0;
    guard_held = 1;
  end

endmodule
