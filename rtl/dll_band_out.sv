// Output flops: band code to thermometer lines, preset and pump enable, all on one clk_div edge
module dll_band_out (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [8:0]  band_next,
  input  logic [1:0]  pre_next,
  input  logic        cp_en_next,
  output logic [30:0] c,
  output logic [14:0] f,
  output logic [1:0]  pre,
  output logic        cp_en
);

  logic [4:0]  coarse;
  logic [3:0]  fine;
  logic [30:0] coarse_lines;
  logic [14:0] fine_lines;

  // thermometer decode
  assign coarse = band_next[8:4];
  assign fine   = band_next[3:0];

  always_comb begin
    for (int j = 0; j < 31; j++)
      coarse_lines[j] = (coarse > 5'(j));
    for (int i = 0; i < 15; i++)
      fine_lines[i] = (fine > 4'(i));
  end

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      c     <= '0;
      f     <= '0;
      pre   <= 2'd1;
      cp_en <= 1'b0;
    end else begin
      c     <= coarse_lines;
      f     <= fine_lines;
      pre   <= pre_next;
      cp_en <= cp_en_next;
    end

`ifndef SYNTHESIS
  // legal thermometer codes, and the pump off under a preset
  always @(posedge clk_div)
    if (rst_n) begin
      assert ((c & (c + 31'd1)) == 31'd0)
        else $error("dll_band_out: coarse lines %b are not a thermometer code", c);
      assert ((f & (f + 15'd1)) == 15'd0)
        else $error("dll_band_out: fine lines %b are not a thermometer code", f);
      assert (!(cp_en && pre != 2'd0))
        else $error("dll_band_out: pump enabled under preset %0d", pre);
    end
`endif

endmodule
