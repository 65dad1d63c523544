// Window comparators on vctrl, registered on clk_div
`timescale 1fs/1fs

module dll_cmp_model (
  input  logic clk_div,
  input  real  vctrl,
  output logic cmp_hi,
  output logic cmp_lo
);
  import dll_model_pkg::*;

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  always @(posedge clk_div) begin
    cmp_hi <= cmp_hi_sense > 0.0 ? vctrl > cmp_hi_threshold : vctrl < cmp_hi_threshold;
    cmp_lo <= cmp_lo_sense > 0.0 ? vctrl > cmp_lo_threshold : vctrl < cmp_lo_threshold;
  end

endmodule
