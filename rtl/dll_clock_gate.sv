// Clock gate: the enable is latched while the clock is low, so the gated clock cannot glitch
module dll_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // The flow defines OPENROAD_CLKGATE and maps its gate to the kit's integrated clock gate, which
  // CTS and the timer know as such. Simulation and plain synthesis use the latch and AND below.
`ifdef OPENROAD_CLKGATE
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
