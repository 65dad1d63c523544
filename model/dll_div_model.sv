// Divider: clk_div = tap0/8
`timescale 1fs/1fs

module dll_div_model (
  input  logic tap0,
  output logic clk_div
);
  int count;

  initial begin
    clk_div = 1'b0;
    count = 0;
  end

  always @(posedge tap0) begin
    if (count % 8 == 0) clk_div <= 1'b1;
    if (count % 8 == 4) clk_div <= 1'b0;
    count = count + 1;
  end

endmodule
