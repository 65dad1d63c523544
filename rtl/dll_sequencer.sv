// Start-up, lock detection and band control of the DLL, on clk_div. After a preset phase at each
// ladder level it raises the coarse code until the first late that follows an early, steps back
// one coarse step and raises the fine code to the first late, then releases vctrl to the pump.
// Once released it counts cycles with both flags and the guard to declare lock. A loss, which
// starts again from the fast level, follows a run of cycles without both flags or a shorter run
// with the guard low. The band steps on the window comparator, as a search until lock and as
// slow tracking after it.
module dll_sequencer (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       late_seen,
  input  logic       early_seen,
  input  logic       guard,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       enable,
  input  logic       track_en,
  input  logic       force_band,
  input  logic [8:0] forced_band,
  input  logic [7:0] lock_count,
  input  logic [9:0] loss_count,
  input  logic [3:0] track_count,
  input  logic       restart,
  output logic [8:0] band_next,
  output logic [1:0] pre_next,
  output logic       cp_en_next,
  output logic [8:0] band,
  output logic [2:0] state_code,
  output logic       locked,
  output logic       fail,
  output logic       lock_lost,
  output logic       restarted
);

  localparam int PRESET_CYCLES = 16;
  localparam int BAND_WAIT_CYCLES = 8;
  localparam int TIMEOUT_CYCLES = 1024;
  localparam int GUARD_LOSS_CYCLES = 4;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    PRESET = 3'd1,
    COARSE = 3'd2,
    FINE   = 3'd3,
    RUN    = 3'd4,
    FAILED = 3'd5
  } state_t;

  state_t      state, state_n;
  logic [1:0]  level, level_n;
  logic [8:0]  band_n;
  logic [3:0]  wait_count, wait_n;
  logic [10:0] timeout, timeout_n;
  logic [7:0]  good_run, good_run_n;
  logic [9:0]  bad_run, bad_run_n;
  logic [2:0]  guard_low_run, guard_low_run_n;
  logic [3:0]  outside_run, outside_run_n;
  logic        outside_high, outside_high_n;
  logic        seen_early, seen_early_n;
  logic        top, top_n;
  logic        locked_n, fail_n;

  // flags and comparator sampled on the falling edge
  logic late_s, early_s, guard_s, high_s, low_s;

  always_ff @(negedge clk_div or negedge rst_n)
    if (!rst_n) begin
      late_s  <= 1'b0;
      early_s <= 1'b0;
      guard_s <= 1'b0;
      high_s  <= 1'b0;
      low_s   <= 1'b0;
    end else begin
      late_s  <= late_seen;
      early_s <= early_seen;
      guard_s <= guard;
      high_s  <= cmp_hi;
      low_s   <= cmp_lo;
    end

  // thresholds, where zero acts as one
  logic [7:0] lock_limit;
  logic [9:0] loss_limit;
  logic [3:0] track_limit;

  assign lock_limit  = (lock_count  == 8'd0) ? 8'd1 : lock_count;
  assign loss_limit  = (loss_count  == 10'd0) ? 10'd1 : loss_count;
  assign track_limit = (track_count == 4'd0) ? 4'd1 : track_count;

  logic good, in_window, step_down, step_up;
  logic [4:0] coarse;
  logic [3:0] fine;

  assign coarse = band[8:4];
  assign fine   = band[3:0];

  assign good      = late_s && early_s && guard_s;
  assign in_window = !high_s && !low_s;

  // next state
  always_comb begin
    state_n        = state;
    level_n        = level;
    band_n         = band;
    wait_n         = (wait_count != 4'd0) ? wait_count - 4'd1 : 4'd0;
    timeout_n      = timeout;
    good_run_n     = good_run;
    bad_run_n      = bad_run;
    guard_low_run_n = '0;
    outside_run_n  = outside_run;
    outside_high_n = outside_high;
    seen_early_n   = seen_early;
    top_n          = top;
    locked_n       = locked;
    fail_n         = 1'b0;
    lock_lost      = 1'b0;
    restarted      = 1'b0;
    step_down      = 1'b0;
    step_up        = 1'b0;

    case (state)
      IDLE: begin
        if (enable) begin
          state_n = PRESET;
          level_n = 2'd1;
          band_n  = 9'd0;
          wait_n  = 4'(PRESET_CYCLES - 1);
        end
      end

      PRESET: begin
        if (wait_count == 4'd0) begin
          seen_early_n = 1'b0;
          if (force_band) begin
            state_n       = RUN;
            band_n        = forced_band;
            timeout_n     = '0;
            good_run_n    = '0;
            bad_run_n     = '0;
            outside_run_n = '0;
          end else begin
            state_n = COARSE;
          end
        end
      end

      // A late before any early means D < T/2, so only a late after an early is the crossing.
      // The first decision after a step still sees the old code. Going up that can only add an
      // early, but after the step back it would be a stale late, so the first fine read skips
      // one more divided cycle.
      COARSE: begin
        if (wait_count == 4'd0) begin
          if (late_s && seen_early) begin
            state_n = FINE;
            band_n  = band - 9'd16;
            wait_n  = 4'd2;
          end else begin
            if (early_s)
              seen_early_n = 1'b1;
            if (coarse == 5'd31 && early_s) begin
              state_n  = FINE;
              top_n    = 1'b1;
              band_n   = band + 9'd1;
              wait_n   = 4'd1;
            end else if (coarse == 5'd31) begin
              if (level == 2'd3) begin
                state_n = FAILED;
              end else begin
                state_n = PRESET;
                level_n = level + 2'd1;
                band_n  = 9'd0;
                wait_n  = 4'(PRESET_CYCLES - 1);
              end
            end else begin
              band_n = band + 9'd16;
              wait_n = 4'd1;
            end
          end
        end
      end

      // Below the top coarse code the code above read late, so fine code 15 is followed by a
      // known late. Above 496 there is no such code, and a top search that ends without a late
      // moves on to the next level like a pass without a crossing.
      FINE: begin
        if (wait_count == 4'd0) begin
          if (top && fine == 4'd15 && !late_s) begin
            top_n = 1'b0;
            if (level == 2'd3) begin
              state_n = FAILED;
            end else begin
              state_n = PRESET;
              level_n = level + 2'd1;
              band_n  = 9'd0;
              wait_n  = 4'(PRESET_CYCLES - 1);
            end
          end else if (late_s || fine == 4'd15) begin
            top_n         = 1'b0;
            state_n       = RUN;
            band_n        = late_s ? band : band + 9'd1;
            timeout_n     = '0;
            good_run_n    = '0;
            bad_run_n     = '0;
            outside_run_n = '0;
            wait_n        = 4'd0;
          end else begin
            band_n = band + 9'd1;
            wait_n = 4'd1;
          end
        end
      end

      RUN: begin
        // lock and loss
        if (!locked)
          good_run_n = good ? ((good_run == 8'hff) ? good_run : good_run + 8'd1) : 8'd0;
        bad_run_n  = good ? 10'd0 : ((bad_run == 10'h3ff) ? bad_run : bad_run + 10'd1);

        // A line outside the guard's window has left lock, so a few such cycles clear it well
        // before the one-sided count, which must be long enough to ride out a band step.
        if (locked)
          guard_low_run_n = guard_s ? 3'd0 : guard_low_run + 3'd1;

        if (!locked) begin
          if (good_run_n >= lock_limit) begin
            locked_n = 1'b1;
          end else if (timeout == 11'(TIMEOUT_CYCLES - 1)) begin
            state_n = FAILED;
          end else begin
            timeout_n = timeout + 11'd1;
          end
        end else if (bad_run_n >= loss_limit || guard_low_run_n == 3'(GUARD_LOSS_CYCLES)) begin
          locked_n  = 1'b0;
          lock_lost = 1'b1;
          state_n   = PRESET;
          level_n   = 2'd1;
          band_n    = 9'd0;
          wait_n    = 4'(PRESET_CYCLES - 1);
        end

        // Band search until lock, then tracking. A locked cycle with the guard low says nothing
        // about the band, so it clears the tracking run.
        if (state_n == RUN) begin
          if (force_band) begin
            band_n = forced_band;
          end else if (wait_count != 4'd0 || in_window || (locked && !guard_s)) begin
            outside_run_n = '0;
          end else if (high_s != low_s) begin
            if (!locked) begin
              step_down = high_s;
              step_up   = low_s;
            end else if (locked && track_en) begin
              outside_run_n  = (outside_high == high_s) ? outside_run + 4'd1 : 4'd1;
              outside_high_n = high_s;
              if (outside_run_n >= track_limit) begin
                step_down     = high_s;
                step_up       = low_s;
                outside_run_n = '0;
              end
            end
          end

          // codes hold at both ends
          if (step_down || step_up)
            wait_n = 4'(BAND_WAIT_CYCLES - 1);
          if (step_down && band != 9'd0)
            band_n = band - 9'd1;
          if (step_up && band != 9'd511)
            band_n = band + 9'd1;
        end
      end

      FAILED: begin
        fail_n = 1'b1;
      end

      default: begin
        state_n = PRESET;
      end
    endcase

    // restart and disable override every state
    if (restart || (state != IDLE && !enable)) begin
      if (enable) state_n = PRESET;
      else        state_n = IDLE;
      level_n  = 2'd1;
      band_n   = 9'd0;
      wait_n   = 4'(PRESET_CYCLES - 1);
      top_n    = 1'b0;
      locked_n = 1'b0;
      fail_n   = 1'b0;
      lock_lost = 1'b0;
    end
    restarted = restart;
    if (state_n == FAILED) begin
      fail_n   = 1'b1;
      locked_n = 1'b0;
    end
  end

  // The search registers hold while the loop stays locked, so they run on a clock that is
  // gated off then. The band and the run counts keep clk_div.
  logic search_clk, search_enable;

  assign search_enable = !(state == RUN && locked && state_n == RUN);

  dll_clock_gate search_gate (.clk(clk_div), .enable(search_enable), .gated_clk(search_clk));

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      band         <= 9'd0;
      wait_count   <= 4'(PRESET_CYCLES - 1);
      bad_run      <= '0;
      guard_low_run <= '0;
      outside_run  <= '0;
      outside_high <= 1'b0;
    end else begin
      band         <= band_n;
      wait_count   <= wait_n;
      bad_run      <= bad_run_n;
      guard_low_run <= guard_low_run_n;
      outside_run  <= outside_run_n;
      outside_high <= outside_high_n;
    end

  always_ff @(posedge search_clk or negedge rst_n)
    if (!rst_n) begin
      state      <= PRESET;
      level      <= 2'd1;
      timeout    <= '0;
      good_run   <= '0;
      seen_early <= 1'b0;
      top        <= 1'b0;
      locked     <= 1'b0;
      fail       <= 1'b0;
    end else begin
      state      <= state_n;
      level      <= level_n;
      timeout    <= timeout_n;
      good_run   <= good_run_n;
      seen_early <= seen_early_n;
      top        <= top_n;
      locked     <= locked_n;
      fail       <= fail_n;
    end

  // preset level and pump enable follow the next state
  assign band_next  = band_n;
  assign pre_next   = (state_n == RUN) ? 2'd0 :
                      (state_n == IDLE || state_n == FAILED) ? 2'd2 : level_n;
  assign cp_en_next = (state_n == RUN);
  assign state_code = state;

`ifndef SYNTHESIS
  // assertions
  always @(posedge clk_div)
    if (rst_n) begin
      assert (state == IDLE || state == PRESET || state == COARSE || state == FINE ||
              state == RUN || state == FAILED)
        else $error("dll_sequencer: illegal state %0d", state);
      assert (level != 2'd0)
        else $error("dll_sequencer: illegal preset level %0d", level);
      assert (!(state == COARSE && state_n == COARSE && band_n < band))
        else $error("dll_sequencer: coarse code wrapped from band %0d to %0d", band, band_n);
      assert (!(state == COARSE && fine != 4'd0))
        else $error("dll_sequencer: fine code %0d set during the coarse pass", fine);
      assert (!(state == COARSE && state_n == FINE && coarse == 5'd0))
        else $error("dll_sequencer: crossing found at coarse code 0");
      assert (!(step_up && band == 9'd511 && band_n != 9'd511))
        else $error("dll_sequencer: band wrapped at the top");
      assert (!(step_down && band == 9'd0 && band_n != 9'd0))
        else $error("dll_sequencer: band wrapped at the bottom");
      assert (!(state == RUN && state_n == RUN && !force_band &&
                band_n != band && band_n != band + 9'd1 && band_n != band - 9'd1))
        else $error("dll_sequencer: band moved from %0d to %0d in one step", band, band_n);
      assert (!(locked && fail))
        else $error("dll_sequencer: locked and fail together");
      assert (search_enable || {state_n, level_n, timeout_n, good_run_n, seen_early_n, top_n,
                                locked_n, fail_n} == {state, level, timeout, good_run, seen_early,
                                                      top, locked, fail})
        else $error("dll_sequencer: a search register changes with its clock gated off");
    end
`endif

endmodule
