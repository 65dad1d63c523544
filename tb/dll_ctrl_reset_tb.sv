`timescale 1fs/1fs
// Reset test: every output of dll_ctrl must be known from reset on, under random inputs
module dll_ctrl_reset_tb;

  localparam int CYCLES = 400;

  logic        clk_div = 1'b0, pclk = 1'b0, rst_n = 1'bx, presetn = 1'bx;
  logic        late_seen = 1'bx, early_seen = 1'bx, guard = 1'bx, cmp_hi = 1'bx, cmp_lo = 1'bx;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0]  pre;
  logic        cp_en, locked, fail, pready, pslverr;
  logic [31:0] prdata;
  int unsigned seed = 7, samples = 0, unknowns = 0;

  dll_ctrl dut (
    .clk_div, .rst_n, .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo,
    .c, .f, .pre, .cp_en, .locked, .fail,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  // unrelated clocks: 187.5 MHz and about 131 MHz
  always #2_666_667 clk_div = ~clk_div;
  always #3_817_000 pclk = ~pclk;

  // random core flags and comparators, changed away from the sampling edge
  always @(posedge clk_div)
    if (presetn) begin
      late_seen  <= $urandom(seed) % 2;
      early_seen <= $urandom(seed) % 2;
      guard      <= ($urandom(seed) % 8) != 0;
      cmp_hi     <= ($urandom(seed) % 8) == 0;
      cmp_lo     <= ($urandom(seed) % 8) == 0;
    end

  // random APB traffic, unmapped addresses included; CTRL is written with enable kept on
  always @(posedge pclk)
    if (presetn) begin
      if (!psel) begin
        psel   <= ($urandom(seed) % 2);
        pwrite <= ($urandom(seed) % 2);
        paddr  <= ($urandom(seed) % 8) << 2;
        pwdata <= $urandom(seed) | 32'h1;
      end else if (!penable) begin
        penable <= 1'b1;
      end else begin
        psel    <= 1'b0;
        penable <= 1'b0;
      end
    end

  // unknown bits on the outputs, sampled between the edges of both clocks
  task automatic sample;
    logic [84:0] outputs;
    outputs = {c, f, pre, cp_en, locked, fail, prdata, pready, pslverr};
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 5) $display("# unknown output at %0t: %b", $time, outputs);
    end
  endtask

  // power-on: the resets come up unknown and assert before either clock edge
  initial begin
    #1_000_000;
    rst_n = 1'b0;
    presetn = 1'b0;
    #1_000;
    sample();
    repeat (3) @(posedge pclk);
    sample();
    rst_n = 1'b1;
    presetn = 1'b1;
    fork
      repeat (CYCLES) begin
        @(negedge clk_div);
        sample();
      end
      repeat (CYCLES) begin
        @(negedge pclk);
        sample();
      end
    join
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
