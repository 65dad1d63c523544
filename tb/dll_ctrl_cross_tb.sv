`timescale 1fs/1fs
// Clock-crossing testbench of dll_ctrl: restarts and forced losses at random phase
module dll_ctrl_cross_tb;

  localparam int ROUNDS = 200;

  localparam logic [4:0] CTRL = 5'h00, LOCKCFG = 5'h0C, EVENTS = 5'h10;

  real         div_fs = 0.0, pclk_fs = 0.0;
  logic        clk_div = 1'b0, pclk = 1'b0, rst_n = 1'bx, presetn = 1'bx;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        late_seen, early_seen, guard, cmp_hi = 1'b0, cmp_lo = 1'b0;
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0]  pre;
  logic        cp_en, locked, fail, pready, pslverr;
  logic [31:0] prdata;
  logic        one_sided = 1'b0;
  int unsigned seed = 11, failures = 0;
  string       case_name;

  // The flags come from the testbench: both flags and the guard in every divided cycle, or
  // late only, which the loss count must catch.
  assign late_seen  = 1'b1;
  assign early_seen = !one_sided;
  assign guard      = 1'b1;

  dll_ctrl dut (
    .clk_div, .rst_n, .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo,
    .c, .f, .pre, .cp_en, .locked, .fail,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  initial begin
    wait (div_fs > 0.0 && pclk_fs > 0.0);
    fork
      forever #(div_fs / 2.0) clk_div = ~clk_div;
      forever #(pclk_fs / 2.0) pclk = ~pclk;
    join
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $error("case %s: %s", case_name, what);
    end
  endtask

  task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // EVENTS is polled until the count reaches the expected value, for at most 40 reads
  task automatic read_events(input bit restart_field, input int expected, output int counted);
    logic [31:0] data;
    for (int poll = 0; poll < 40; poll++) begin
      apb_read(EVENTS, data);
      counted = restart_field ? data[31:16] : data[15:0];
      if (counted >= expected) break;
    end
  endtask

  // Every restart and every loss must show in EVENTS exactly once. A miss or an extra count
  // is counted once and then taken up, so that one slip is not counted again in every round.
  initial begin
    real         freq;
    int          restarts, losses, counted, waited;
    logic [31:0] data;

    if (!$value$plusargs("label=%s", case_name)) case_name = "crossings";
    if (!$value$plusargs("freq=%f", freq)) freq = 1.5e9;
    if (!$value$plusargs("seed=%d", seed)) seed = 11;
    div_fs = 8.0e15 / freq;
    pclk_fs = div_fs * 1.013;  // off by a little, so the phase drifts
    if ($test$plusargs("pclk_half")) pclk_fs = 2.0 * div_fs * 1.013;
    if ($test$plusargs("pclk_twice")) pclk_fs = 0.5 * div_fs * 1.013;

    rst_n = 1'b0;
    presetn = 1'b0;
    repeat (4) @(posedge pclk);
    rst_n = 1'b1;
    presetn = 1'b1;
    apb_write(LOCKCFG, {8'd0, 4'd4, 2'd0, 10'd4, 8'd4});

    restarts = 0;
    losses = 0;
    for (int round = 0; round < ROUNDS; round++) begin
      // restart at a random phase
      repeat ($urandom(seed) % 23) @(posedge pclk);
      #($urandom(seed) % int'(pclk_fs));
      apb_write(CTRL, 32'h0000_0007);
      restarts++;
      read_events(1'b1, restarts, counted);
      check(counted == restarts,
            $sformatf("round %0d: %0d restarts counted, %0d written", round, counted, restarts));
      restarts = counted;
      waited = 0;
      while (!locked && waited < 400) begin
        @(posedge clk_div);
        waited++;
      end
      check(locked, $sformatf("round %0d: no lock after the restart", round));

      // forced loss at a random phase
      repeat ($urandom(seed) % 37) @(posedge clk_div);
      #($urandom(seed) % int'(div_fs));
      one_sided = 1'b1;
      waited = 0;
      while (locked && waited < 400) begin
        @(posedge clk_div);
        waited++;
      end
      check(!locked, $sformatf("round %0d: no loss on one-sided flags", round));
      one_sided = 1'b0;
      losses++;
      read_events(1'b0, losses, counted);
      check(counted == losses,
            $sformatf("round %0d: %0d losses counted, %0d forced", round, counted, losses));
      losses = counted;
    end

    apb_write(EVENTS, 32'h0001_0001);
    apb_read(EVENTS, data);
    check(data == 32'd0, $sformatf("EVENTS reads %h after clearing", data));
    $display("case %s: %s, %0d restarts and %0d losses counted, clk_div %.1f MHz, APB clock %.1f MHz",
             case_name, failures == 0 ? "pass" : "FAIL", restarts, losses, 1e9 / div_fs,
             1e9 / pclk_fs);
    $display("checks_failed = %0d", failures);
    $finish;
  end

endmodule
