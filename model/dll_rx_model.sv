// Receiver: forwarded clock to tap0, with its delay and the duty cycle from the parameter file
`timescale 1fs/1fs

module dll_rx_model #(
  parameter real DELAY_S = 0.0
) (
  input  logic ckin,
  output logic tap0,
  output real  period_s,
  output real  clock_period_s,
  output int   edges
);
  import dll_model_pkg::*;

  realtime last_edge;

  initial begin
    tap0 = 1'b0;
    period_s = 0.0;
    clock_period_s = 0.0;
    edges = 0;
  end

  // The parameter file carries no receiver delay because it moves every tap alike, so it stays a
  // module parameter.
  always @(posedge ckin) begin
    assert (loaded) else $fatal(1, "model clocked before its parameters were read");
    // A cycle over twice the last one is a gap in the input. The high time after it keeps the
    // last period's, so tap0 toggles again from the first edge back as a real receiver would.
    if (edges > 0) begin
      if (edges == 1 || ($realtime - last_edge) * 1.0e-15 < 2.0 * period_s)
        clock_period_s = ($realtime - last_edge) * 1.0e-15;
      period_s = ($realtime - last_edge) * 1.0e-15;
    end
    last_edge = $realtime;
    edges = edges + 1;
    tap0 <= #(DELAY_S * 1.0e15) 1'b1;
    if (edges > 1) tap0 <= #((DELAY_S + rx_duty * clock_period_s) * 1.0e15) 1'b0;
  end

  // first cycle, before the period is known
  always @(negedge ckin)
    if (edges == 1) tap0 <= #(DELAY_S * 1.0e15) 1'b0;

endmodule
