`timescale 1fs/1fs
// Closed-loop testbench of dll_ctrl around the core model, one case a run (+case=NAME)

module dll_ctrl_tb;

  localparam int  LOCK_LIMIT_CYCLES = 6000;    // input cycles from reset to lock
  localparam int  FAIL_LIMIT_CYCLES = 20000;   // input cycles from reset to FAIL
  localparam int  LOCKED_FALL_PCLK  = 22;      // pclk cycles from a clock stop to locked low
  localparam real OUTAGE_S          = 3e-6;    // length of the input clock stop
  localparam real LOCK_ERROR_S      = 20e-12;  // largest |error| while locked
  localparam int  LOCK_ERROR_GRACE  = 48;      // divided cycles a locked loop may exceed it
  localparam real RELEASE_LOW_S     = -2e-12;  // error at release: the first late code
  localparam real RELEASE_HIGH_S    = 10e-12;
  localparam int  PAUSE_QUIET_PCLK  = 8;       // pauses shorter than this never trip the watchdog
  localparam int  PAUSE_FIRE_PCLK   = 24;      // pauses longer than this always do
  localparam int  STEP_WATCH_DIVIDED = 1200;   // divided cycles watched after a frequency step

  localparam logic [4:0] CTRL = 5'h00, BAND = 5'h04, STATUS = 5'h08, LOCKCFG = 5'h0C,
                         EVENTS = 5'h10;

  // stimulus
  string       case_kind, case_name;
  real         freq_hz, period_fs = 0.0, pclk_fs = 0.0, temp;
  logic        ckin = 1'b0, clock_on = 1'b1, pclk = 1'b0;
  logic        rst_n = 1'bx, presetn = 1'bx;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  int unsigned seed = 1;
  logic        band_forced = 1'b0;

  // core and logic
  logic [30:0] c;
  logic [14:0] f;
  logic [1:0]  pre;
  logic        cp_en, locked, fail, clk_div, late;
  logic        late_seen, early_seen, guard, cmp_hi, cmp_lo;
  logic [31:0] prdata;
  logic        pready, pslverr;
  real         vctrl, delay_s, error_s;
  int          decisions;

  dll_core_model core (
    .ckin, .c, .f, .pre, .cp_en, .temp_c(temp), .locked,
    .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo, .clk_div,
    .late, .vctrl, .delay_s, .error_s, .decisions
  );

  dll_ctrl dut (
    .clk_div, .rst_n, .late_seen, .early_seen, .guard,
    .cmp_hi, .cmp_lo, .c, .f, .pre, .cp_en, .locked, .fail,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  // clocks start once their periods are set, the input low for its first half period
  initial begin
    wait (period_fs > 0.0 && pclk_fs > 0.0);
    fork
      forever begin
        #(period_fs / 2.0);
        ckin = clock_on;
        #(period_fs / 2.0);
        ckin = 1'b0;
      end
      forever #(pclk_fs / 2.0) pclk = ~pclk;
    join
  end

  // counters and checks
  int unsigned cycles = 0, failures = 0, lock_rises = 0, lock_falls = 0, bad_locked = 0;
  logic        locked_d = 1'b0, ever_locked = 1'b0;

  always @(posedge ckin) cycles++;

  int unsigned watchdog_fires = 0;
  always @(posedge dut.clock_absent) watchdog_fires++;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $error("case %s: %s", case_name, what);
    end
  endtask

  always @(posedge clk_div or negedge locked) begin
    if (locked && !locked_d) lock_rises++;
    if (!locked && locked_d) lock_falls++;
    locked_d = locked;
    if (locked) ever_locked = 1'b1;
  end

  // a locked loop must be aligned, apart from a short excursion that the loss count covers
  always @(posedge clk_div) begin
    if (locked && (error_s > LOCK_ERROR_S || error_s < -LOCK_ERROR_S)) begin
      bad_locked++;
      if (bad_locked == LOCK_ERROR_GRACE)
        check(1'b0, $sformatf("locked for %0d divided cycles with a phase error of %.1f ps",
                              bad_locked, error_s * 1e12));
    end else begin
      bad_locked = 0;
    end
    if (locked && fail) check(1'b0, "locked and fail asserted together");
  end

  // The start-up releases at the first code that reads late, so the line is just slow of T, or
  // of 2T when a pass ends on a harmonic. The error is taken on the second input edge after
  // release, before the pump has acted. A forced band is released wherever it lies.
  always @(posedge cp_en) begin
    real period_s, offset_s;
    repeat (2) @(posedge ckin);
    if (!band_forced) begin
      period_s = period_fs * 1e-15;
      offset_s = error_s - period_s * $floor(error_s / period_s + 0.5);
      if (offset_s < RELEASE_LOW_S || offset_s > RELEASE_HIGH_S)
        check(1'b0, $sformatf("released at band %0d with a phase error of %.2f ps",
                              band_of(c, f), error_s * 1e12));
    end
  end

  // APB
  task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data,
                          output logic error);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data  = prdata;
    error = pslverr;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  function automatic string result;
    return (failures == 0) ? "pass" : "FAIL";
  endfunction

  function automatic int band_of(input logic [30:0] coarse, input logic [14:0] fine);
    return 16 * $countones(coarse) + $countones(fine);
  endfunction

  // waits, by input cycles or by pclk cycles while the input is stopped
  task automatic wait_lock(input int limit, output int taken);
    int start;
    start = cycles;
    while (!locked && !fail && cycles - start < limit) @(posedge ckin);
    taken = cycles - start;
  endtask

  task automatic hold(input int input_cycles);
    repeat (input_cycles) @(posedge ckin);
  endtask

  task automatic power_on;
    rst_n = 1'b0;
    presetn = 1'b0;
    repeat (4) @(posedge pclk);
    hold(16);
    rst_n = 1'b1;
    presetn = 1'b1;
  endtask

  // cases
  task automatic case_lock;
    int taken, band, falls;
    logic [31:0] data;
    logic        error;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, $sformatf("no lock within %0d input cycles", LOCK_LIMIT_CYCLES));
    falls = lock_falls;
    hold(3000);
    check(lock_falls == falls, "lock dropped while held");
    band = band_of(c, f);
    apb_read(STATUS, data, error);
    check(data[0] && !data[1] && data[2] && !error, $sformatf("STATUS reads %h", data));
    check(data[24:16] == band, $sformatf("STATUS band %0d, outputs %0d", data[24:16], band));
    check(data[6:4] == 3'd4, $sformatf("STATUS state %0d while locked", data[6:4]));
    apb_read(EVENTS, data, error);
    check(data == 32'd0, $sformatf("EVENTS reads %h after a clean lock", data));
    $display("case %s: %s, lock after %0d input cycles at band %0d, error %.2f ps, vctrl %.3f V",
             case_name, result(), taken, band, error_s * 1e12, vctrl);
  endtask

  task automatic case_unreachable;
    int taken;
    power_on();
    while (!fail && cycles < FAIL_LIMIT_CYCLES) @(posedge ckin);
    taken = cycles;
    check(fail, $sformatf("no FAIL within %0d input cycles", FAIL_LIMIT_CYCLES));
    check(!ever_locked, "locked on an input out of reach");
    hold(2000);
    check(fail && !locked, "FAIL not held");
    $display("case %s: %s, FAIL after %0d input cycles, locked %0d times",
             case_name, result(), taken, lock_rises);
  endtask

  // an input step of a few percent, which the loop must track or lose and regain
  task automatic case_frequency_step;
    int taken;
    logic [31:0] events;
    logic        error;
    real         new_freq;
    string       outcome;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(1000);
    if (!$value$plusargs("step_freq=%f", new_freq)) new_freq = freq_hz * 0.96;
    period_fs = 1e15 / new_freq;
    hold(200);
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no lock after the step");
    hold(2000);
    check(locked, "lock not held after the step");
    apb_read(EVENTS, events, error);
    check(events[15:0] == lock_falls, $sformatf("EVENTS counts %0d losses, %0d seen",
                                               events[15:0], lock_falls));
    outcome = (lock_falls == 0) ? "tracked" : "lost and regained";
    $display("case %s: %s, %s, %0d losses, band %0d, error %.2f ps",
             case_name, result(), outcome, lock_falls, band_of(c, f), error_s * 1e12);
  endtask

  // A step of the input frequency while locked. Outside the guard's window lock must fall within a
  // few divided cycles, inside it the loss count or tracking takes over. Either way the loop must
  // end locked at the new frequency, on its fundamental.
  task automatic case_step;
    int          taken, falls, regained, divided, fell_after, moves, guard_low_moves, off;
    real         new_freq, worst;
    logic [31:0] events;
    logic        error;
    string       outcome;
    if (!$value$plusargs("step_freq=%f", new_freq)) $fatal(1, "no +step_freq given");
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(1000);
    falls = lock_falls;

    // step, then watch locked and the error while it stays high
    @(negedge ckin);
    period_fs = 1e15 / new_freq;
    worst = 0.0;
    divided = 0;
    fell_after = -1;
    moves = 0;
    guard_low_moves = 0;
    off = 0;
    while (divided < STEP_WATCH_DIVIDED) begin
      @(posedge clk_div);
      divided++;
      if (!locked) begin
        fell_after = divided;
        break;
      end
      if ($abs(error_s) > worst) worst = $abs(error_s);
      if ($abs(error_s) > LOCK_ERROR_S) off++;
      if (dut.sequencer.step_up || dut.sequencer.step_down) begin
        moves++;
        if (!dut.sequencer.guard_s) guard_low_moves++;
      end
    end
    check(guard_low_moves == 0,
          $sformatf("tracking moved the band %0d times in locked cycles with the guard low",
                    guard_low_moves));

    // regained, or tracked, at the new frequency
    if (fell_after >= 0) begin
      wait_lock(LOCK_LIMIT_CYCLES, taken);
      check(locked, "no lock after the step");
    end
    regained = lock_falls;
    hold(1000);
    check(locked && lock_falls == regained, "lock not held after the step");
    check($abs(error_s) < LOCK_ERROR_S,
          $sformatf("error %.2f ps after the step, not at the new frequency", error_s * 1e12));
    apb_read(EVENTS, events, error);
    check(events[15:0] == lock_falls, $sformatf("EVENTS counts %0d losses, %0d seen",
                                               events[15:0], lock_falls));
    if (fell_after < 0)
      outcome = $sformatf("kept for %0d divided cycles", STEP_WATCH_DIVIDED);
    else
      outcome = $sformatf("fell after %0d divided cycles, regained after %0d input cycles",
                          fell_after, taken);
    $display("case %s: %s, %.4g to %.4g GHz, D/T %.3f, locked %s, worst error %.1f ps, %0d divided cycles over 20 ps and %0d band steps while locked, %0d losses, band %0d, error %.2f ps",
             case_name, result(), freq_hz * 1e-9, new_freq * 1e-9, new_freq / freq_hz, outcome,
             worst * 1e12, off, moves, lock_falls - falls, band_of(c, f), error_s * 1e12);
  endtask

  // One or two input edges left out while locked, at a given position in the divided cycle
  // (0 is the edge that raises clk_div). A lone missing edge must not cost the lock.
  task automatic drop_edge(input int position);
    do begin
      @(posedge core.tap0);
      #1;
    end while (core.div.count % 8 != position);
    @(negedge ckin);
    clock_on = 1'b0;
    #(0.75 * period_fs);
    clock_on = 1'b1;
  endtask

  task automatic case_missing_edge;
    int  taken, falls, fires, position, count, guard_low, one_sided, most_one_sided;
    real worst;
    if (!$value$plusargs("position=%d", position)) $fatal(1, "no +position given");
    if (!$value$plusargs("count=%d", count)) count = 1;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(1000);
    falls = lock_falls;
    fires = watchdog_fires;

    // The second edge is left out 16 input periods after the first.
    fork
      begin
        drop_edge(position);
        if (count > 1) begin
          repeat (15) @(posedge ckin);
          @(negedge ckin);
          clock_on = 1'b0;
          #(0.75 * period_fs);
          clock_on = 1'b1;
        end
      end
      begin
        guard_low = 0;
        most_one_sided = 0;
        worst = 0.0;
        repeat (64 + 4 * count) begin
          @(posedge clk_div);
          if (!dut.sequencer.guard_s) guard_low++;
          one_sided = dut.sequencer.bad_run;
          if (one_sided > most_one_sided) most_one_sided = one_sided;
          if ($abs(core.period_s - period_fs * 1e-15) < 0.1 * period_fs * 1e-15 &&
              $abs(error_s) > worst)
            worst = $abs(error_s);
        end
      end
    join
    hold(800);
    check(lock_falls == falls, $sformatf("%0d lock losses after %0d missing edges",
                                         lock_falls - falls, count));
    check(watchdog_fires == fires, "the watchdog fired on a missing edge");
    check(locked, "not locked after the missing edges");
    $display("case %s: %s, %0d missing at position %0d, %0d divided cycles with the guard low, longest one-sided run %0d, %0d losses, worst error %.1f ps outside the cycles of the missing edges, error %.2f ps",
             case_name, result(), count, position, guard_low, most_one_sided, lock_falls - falls,
             worst * 1e12, error_s * 1e12);
  endtask

  // The input clock itself stops for a few microseconds. clk_div stops with it, wherever it
  // happens to be, and the watchdog must take the logic down and hold the fast preset.
  task automatic case_clock_stop;
    int          taken, pclk_cycles, outage_pclk, not_preset;
    logic [31:0] data;
    logic        error;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(500);

    // stop
    outage_pclk = $rtoi(OUTAGE_S * 1e15 / pclk_fs);
    @(negedge ckin);
    clock_on = 1'b0;
    pclk_cycles = 0;
    while (locked && pclk_cycles < 200) begin
      @(posedge pclk);
      pclk_cycles++;
    end
    check(!locked, "locked still high 200 APB cycles after the clock stopped");
    check(pclk_cycles <= LOCKED_FALL_PCLK,
          $sformatf("locked fell %0d APB cycles after the clock stopped", pclk_cycles));
    #1;
    check(c == '0 && f == '0 && pre == 2'd1 && !cp_en,
          $sformatf("outputs not at reset values: band %0d pre %0d cp_en %0b",
                    band_of(c, f), pre, cp_en));
    apb_read(STATUS, data, error);
    check(!data[2] && !data[0], $sformatf("STATUS reads %h while the clock is absent", data));
    check(data[6:4] == 3'd1 && data[24:16] == 9'd0,
          $sformatf("STATUS shows state %0d, band %0d while the logic is held at the preset",
                    data[6:4], data[24:16]));

    // held through the outage, less the three cycles of the status read
    not_preset = 0;
    for (int cycle = pclk_cycles + 3; cycle < outage_pclk; cycle++) begin
      @(posedge pclk);
      if (locked || pre != 2'd1 || cp_en) not_preset++;
    end
    check(not_preset == 0, $sformatf("preset not held for %0d APB cycles of the outage",
                                     not_preset));

    // restart
    clock_on = 1'b1;
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no lock after the clock returned");
    hold(400);
    apb_read(STATUS, data, error);
    check(data[2] && data[0], $sformatf("STATUS reads %h after the clock returned", data));
    apb_read(EVENTS, data, error);
    check(data[15:0] == 16'd1, $sformatf("EVENTS counts %0d losses for one outage", data[15:0]));
    $display("case %s: %s, locked fell after %0d APB cycles, input stopped for %0d APB cycles, lock again after %0d input cycles",
             case_name, result(), pclk_cycles, outage_pclk, taken);
  endtask

  // A pause of the input while locked. The pump's run gate falls 3D/4 after the last tap0 edge,
  // so unless the watchdog presets vctrl it may move only by Icp over the last cycle and that tail,
  // and by the leakage over the whole gap. The first edge back integrates all of it.
  task automatic case_pause;
    int          taken, falls, gap_pclk, fires;
    real         pause_s, gap_s, clock_s, delay_s, v_before, v_after, bound, leak, drive;
    real         error_before, error_back;
    realtime     last_rise;
    bit          fired, preset, kept;
    string       watchdog, outcome, bound_name;
    if (!$value$plusargs("pause_ns=%f", pause_s)) $fatal(1, "no +pause_ns given");
    pause_s = pause_s * 1e-9;
    clock_s = period_fs * 1e-15;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(500);
    falls = lock_falls;

    // bound from the state of the cycle that carries the pause
    @(posedge ckin);
    last_rise = $realtime;
    @(negedge ckin);
    error_before = error_s;
    v_before = vctrl;
    delay_s = core.line_delay_s;
    drive = dll_model_pkg::pump_current(0, v_before, temp);
    if (dll_model_pkg::pump_current(1, v_before, temp) > drive)
      drive = dll_model_pkg::pump_current(1, v_before, temp);
    leak = $abs(dll_model_pkg::pump_current(2, v_before, temp));

    // stop after a falling edge
    fires = watchdog_fires;
    clock_on = 1'b0;
    #(pause_s * 1e15);
    clock_on = 1'b1;
    @(posedge ckin);
    gap_s = ($realtime - last_rise) * 1e-15;
    gap_pclk = $rtoi(gap_s * 1e15 / pclk_fs);
    preset = pre != 2'd0;
    bound = (drive * (clock_s + 0.75 * delay_s) + leak * gap_s) / dll_model_pkg::cf;
    @(negedge ckin);
    v_after = vctrl;
    @(negedge ckin);
    error_back = error_s;
    if (preset)
      check($abs(v_after - dll_model_pkg::vpf) < 1e-9,
            $sformatf("vctrl %.4f V after a pause that preset it, not the fast level %.4f V",
                      v_after, dll_model_pkg::vpf));
    else
      check($abs(v_after - v_before) <= bound * (1.0 + 1e-6),
            $sformatf("vctrl moved %.4f mV over a %.1f ns gap, more than the pump's bound of %.4f mV",
                      (v_after - v_before) * 1e3, gap_s * 1e9, bound * 1e3));

    // lock kept, or lost to the watchdog and found again
    hold(64);
    fired = watchdog_fires != fires;
    if (gap_pclk < PAUSE_QUIET_PCLK) check(!fired, "the watchdog fired on a short pause");
    if (gap_pclk > PAUSE_FIRE_PCLK) check(fired, "the watchdog missed a long pause");
    kept = !fired && lock_falls == falls;
    if (!kept) wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no lock after the pause");
    hold(600);
    check(locked, "lock not held after the pause");
    check(lock_falls - falls == (fired ? 1 : 0),
          $sformatf("%0d lock losses, %0d watchdog time-outs", lock_falls - falls,
                    watchdog_fires - fires));
    if (fired) watchdog = "watchdog fired";
    else       watchdog = "watchdog quiet";
    if (kept) outcome = "lock kept";
    else      outcome = $sformatf("relocked after %0d input cycles", taken);
    if (preset) bound_name = "preset, pump bound";
    else        bound_name = "bound";
    $display("case %s: %s, gap %.2f ns (%0d APB cycles), %s, %s, vctrl moved %+.4f mV (%s %.4f mV), tap-16 error %+.2f ps before, %+.2f ps on return",
             case_name, result(), gap_s * 1e9, gap_pclk, watchdog, outcome, (v_after - v_before) * 1e3,
             bound_name, bound * 1e3, error_before * 1e12, error_back * 1e12);
  endtask

  task automatic case_reset_in_pass;
    int          taken, coarse;
    logic [31:0] data;
    logic        error;
    power_on();
    do apb_read(STATUS, data, error); while (data[6:4] != 3'd2 && cycles < LOCK_LIMIT_CYCLES);
    check(data[6:4] == 3'd2, "no coarse pass seen");
    while ($countones(c) < 6 && pre != 2'd0) @(posedge clk_div);
    hold($urandom(seed) % 16);
    coarse = $countones(c);
    rst_n = 1'b0;
    #1;
    check(c == '0 && f == '0 && pre == 2'd1 && !cp_en && !locked && !fail,
          "outputs not at reset values during reset");
    hold(24);
    rst_n = 1'b1;
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no lock after the reset");
    apb_read(EVENTS, data, error);
    check(data == 32'd0, $sformatf("EVENTS reads %h after a reset", data));
    $display("case %s: %s, reset at coarse code %0d, lock after %0d input cycles",
             case_name, result(), coarse, taken);
  endtask

  // register reset values, an unmapped address, and a start-up at a forced band
  task automatic case_registers;
    int          taken, band, moved;
    logic [31:0] data;
    logic        error;
    power_on();
    apb_read(CTRL, data, error);
    check(data == 32'h5 && !error, $sformatf("CTRL reads %h after reset", data));
    apb_read(LOCKCFG, data, error);
    check(data == 32'h0041_2020 && !error, $sformatf("LOCKCFG reads %h after reset", data));
    apb_read(5'h14, data, error);
    check(error && data == 32'd0, $sformatf("unmapped 0x14 reads %h, pslverr %0b", data, error));
    apb_write(5'h18, 32'hffff_ffff);
    apb_read(CTRL, data, error);
    check(data == 32'h5, $sformatf("CTRL reads %h after a write to 0x18", data));

    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(200);
    band = band_of(c, f) - 3;
    apb_write(BAND, band);
    apb_read(BAND, data, error);
    check(data == band, $sformatf("BAND reads %h", data));
    band_forced = 1'b1;
    apb_write(CTRL, 32'h0000_000f);
    hold(400);
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no lock at the forced band");
    moved = 0;
    repeat (2000) begin
      @(posedge ckin);
      if (band_of(c, f) != band) moved++;
    end
    check(moved == 0, $sformatf("band left the forced code %0d for %0d cycles", band, moved));
    apb_read(STATUS, data, error);
    check(data[24:16] == band && data[0], $sformatf("STATUS reads %h at the forced band", data));
    apb_read(EVENTS, data, error);
    check(data[31:16] == 16'd1, $sformatf("EVENTS counts %0d restarts for one", data[31:16]));
    $display("case %s: %s, lock at forced band %0d after %0d input cycles", case_name, result(),
             band, taken);
  endtask

  // a temperature ramp that tracking must follow without losing lock
  task automatic case_ramp;
    int  taken, falls, band_start, ramp_cycles;
    real temp_end, rise;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(500);
    falls = lock_falls;
    band_start = band_of(c, f);
    if (!$value$plusargs("temp_end=%f", temp_end)) temp_end = 125.0;
    if (!$value$plusargs("ramp_cycles=%d", ramp_cycles)) ramp_cycles = 150000;
    rise = 8.0 * (temp_end - temp) / ramp_cycles;
    for (int cycle = 0; cycle < ramp_cycles; cycle += 8) begin
      hold(8);
      temp = temp + rise;
    end
    hold(2000);
    check(lock_falls == falls, $sformatf("lock dropped %0d times in the ramp", lock_falls - falls));
    check(band_of(c, f) != band_start, "band never moved in the ramp");
    $display("case %s: %s, band %0d to %0d over %0d input cycles, %0d losses",
             case_name, result(), band_start, band_of(c, f), ramp_cycles,
             lock_falls - falls);
  endtask

  // The input period is drawn out (top) or in (bottom) until tracking has carried the band to 511
  // or 0, where it must hold without a wrap or a lost lock. vctrl then ends outside the window
  // and the comparator keeps asking for a band beyond the end, which the case counts.
  task automatic case_end_band(input bit top);
    int    taken, falls, farthest, ramp_cycles, asked, end_band;
    real   end_freq, start_period;
    string beyond;
    power_on();
    wait_lock(LOCK_LIMIT_CYCLES, taken);
    check(locked, "no first lock");
    hold(1000);
    falls = lock_falls;
    if (!$value$plusargs("end_freq=%f", end_freq)) $fatal(1, "no +end_freq given");
    if (!$value$plusargs("ramp_cycles=%d", ramp_cycles)) ramp_cycles = 16000;
    start_period = period_fs;
    for (int cycle = 0; cycle < ramp_cycles; cycle += 8) begin
      hold(8);
      period_fs = start_period + (1e15 / end_freq - start_period) * (cycle + 8) / ramp_cycles;
    end
    hold(2000);

    end_band = top ? 511 : 0;
    farthest = end_band;
    asked = 0;
    repeat (1500) begin
      @(posedge clk_div);
      if (top ? band_of(c, f) < farthest : band_of(c, f) > farthest) farthest = band_of(c, f);
      if (top ? dut.sequencer.step_up && dut.sequencer.band == 9'd511
              : dut.sequencer.step_down && dut.sequencer.band == 9'd0)
        asked++;
    end
    check(farthest == end_band, $sformatf("band left %0d, as far as %0d", end_band, farthest));
    check(lock_falls == falls, $sformatf("lock dropped %0d times", lock_falls - falls));
    if (top) beyond = "higher";
    else     beyond = "lower";
    $display("case %s: %s, band held at %0d for 1500 divided cycles, vctrl %.3f V, %0d losses, %0d requests for a %s band",
             case_name, result(), band_of(c, f), vctrl, lock_falls - falls, asked, beyond);
  endtask

  // Preset settling. The input starts below the reach of every pass before the one named, and
  // moves to a period whose crossing lies at coarse code 2 of that pass once its preset is set, so
  // the pass reads its first codes right after the wait. Every read must come from decisions taken
  // with vctrl within 1 mV of the level: the flags read at a clk_div edge were set over the divided
  // cycle that began two edges before.
  localparam real PRESET_SETTLED_V = 1e-3;

  function automatic real preset_level(input logic [1:0] code);
    case (code)
      2'd1: return dll_model_pkg::vpf;
      2'd2: return dll_model_pkg::vpm;
      default: return dll_model_pkg::vps;
    endcase
  endfunction

  task automatic case_preset;
    real    switch_hz, off_v [0:2], worst_v;
    int     pass, expect_coarse, taken, early_reads, reads, found_level, found_coarse;
    logic   found;
    if (!$value$plusargs("switch_freq=%f", switch_hz)) $fatal(1, "no +switch_freq given");
    if (!$value$plusargs("pass=%d", pass)) $fatal(1, "no +pass given");
    if (!$value$plusargs("coarse=%d", expect_coarse)) $fatal(1, "no +coarse given");
    off_v = '{1.0, 1.0, 1.0};
    worst_v = 0.0;
    early_reads = 0;
    reads = 0;
    found = 1'b0;
    power_on();
    wait (pre == 2'(pass));
    @(posedge clk_div);
    // Down in steps of at most 0.6, because the receiver model times a falling edge from the
    // cycle before, and a larger step would swallow the next rising edge.
    while (period_fs > 1e15 / switch_hz) begin
      period_fs = (0.6 * period_fs > 1e15 / switch_hz) ? 0.6 * period_fs : 1e15 / switch_hz;
      @(posedge ckin);
    end
    while (!locked && !fail && cycles < LOCK_LIMIT_CYCLES) begin
      @(posedge clk_div);
      off_v[2] = off_v[1];
      off_v[1] = off_v[0];
      off_v[0] = (pre == 2'd0) ? 0.0 : (vctrl > preset_level(pre) ? vctrl - preset_level(pre)
                                                                  : preset_level(pre) - vctrl);
      // the sequencer's registers before this edge's update: COARSE and FINE read when the wait is over
      if ((dut.sequencer.state == 3'd2 || dut.sequencer.state == 3'd3) && dut.sequencer.wait_count == 0) begin
        reads++;
        if (off_v[2] > PRESET_SETTLED_V) early_reads++;
        if (off_v[2] > worst_v) worst_v = off_v[2];
      end
      if (!found && dut.sequencer.state == 3'd2 && dut.sequencer.state_n == 3'd3) begin
        found = 1'b1;
        found_level = dut.sequencer.level;
        found_coarse = dut.sequencer.band[8:4];
      end
    end
    taken = cycles;
    check(locked, $sformatf("no lock within %0d input cycles", LOCK_LIMIT_CYCLES));
    check(early_reads == 0, $sformatf("%0d of %0d flag reads before vctrl was within %.1f mV of its level (worst %.2f mV)",
                                      early_reads, reads, PRESET_SETTLED_V * 1e3, worst_v * 1e3));
    check(found && found_level == pass && found_coarse == expect_coarse,
          $sformatf("crossing read at level %0d, coarse code %0d, expected level %0d, coarse code %0d",
                    found_level, found_coarse, pass, expect_coarse));
    $display("case %s: %s, crossing at level %0d coarse code %0d, %0d reads, worst %.3f mV off the level, lock after %0d input cycles at band %0d",
             case_name, result(), found_level, found_coarse, reads, worst_v * 1e3, taken, band_of(c, f));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_kind)) $fatal(1, "no +case given");
    if (!$value$plusargs("label=%s", case_name)) case_name = case_kind;
    if (!$value$plusargs("freq=%f", freq_hz)) freq_hz = 1.5e9;
    if (!$value$plusargs("temp=%f", temp)) temp = 27.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    period_fs = 1e15 / freq_hz;
    pclk_fs = 8.0 * period_fs * 1.013;  // pclk near clk_div, off by a little so phases drift

    if (case_kind == "lock")                 case_lock();
    else if (case_kind == "unreachable")     case_unreachable();
    else if (case_kind == "frequency_step")  case_frequency_step();
    else if (case_kind == "clock_stop")      case_clock_stop();
    else if (case_kind == "pause")           case_pause();
    else if (case_kind == "reset_in_pass")   case_reset_in_pass();
    else if (case_kind == "ramp")            case_ramp();
    else if (case_kind == "registers")       case_registers();
    else if (case_kind == "top_band")        case_end_band(1'b1);
    else if (case_kind == "bottom_band")     case_end_band(1'b0);
    else if (case_kind == "step")            case_step();
    else if (case_kind == "missing_edge")    case_missing_edge();
    else if (case_kind == "preset")          case_preset();
    else $fatal(1, "unknown case %s", case_kind);

    $display("checks_failed = %0d", failures);
    $finish;
  end

endmodule
