// Logic of the 16-phase receive DLL: sequencer and output flops on clk_div, registers on pclk,
// and the crossings between them. A clock watchdog on pclk holds the clk_div side in reset
// while clk_div is absent, which clears locked at once and forces the preset, and the start-up
// begins again when the clock returns.
module dll_ctrl (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        late_seen,
  input  logic        early_seen,
  input  logic        guard,
  input  logic        cmp_hi,
  input  logic        cmp_lo,
  output logic [30:0] c,
  output logic [14:0] f,
  output logic [1:0]  pre,
  output logic        cp_en,
  output logic        locked,
  output logic        fail,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  // Every crossing is reset from both sides (rst_n or presetn), so that neither side can see a
  // stale toggle from the other after a one-sided reset. The sequencer and the output flops are
  // also held in reset while the watchdog reports clk_div absent.
  logic cross_rst_n, div_cross_n, pclk_cross_n, div_run_n, clock_absent;

  assign cross_rst_n = rst_n && presetn;

  dll_reset_sync div_cross_sync (
    .clk(clk_div), .async_rst_n(cross_rst_n), .rst_n(div_cross_n)
  );

  dll_reset_sync pclk_cross_sync (
    .clk(pclk), .async_rst_n(cross_rst_n), .rst_n(pclk_cross_n)
  );

  dll_reset_sync run_sync (
    .clk(clk_div), .async_rst_n(rst_n && !clock_absent), .rst_n(div_run_n)
  );

  dll_watchdog watchdog (
    .pclk, .presetn(pclk_cross_n), .clk_div, .div_rst_n(div_cross_n), .clock_absent
  );

  // registers
  logic       reg_enable, reg_track_en, reg_force_band, reg_restart;
  logic [8:0] reg_forced_band;
  logic [7:0] reg_lock_count;
  logic [9:0] reg_loss_count;
  logic [3:0] reg_track_count;
  logic       status_locked, status_fail;
  logic [2:0] status_state;
  logic [8:0] status_band;
  logic       loss_event, restart_event;

  dll_regs regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .enable(reg_enable), .track_en(reg_track_en), .force_band(reg_force_band),
    .forced_band(reg_forced_band), .restart(reg_restart),
    .lock_count(reg_lock_count), .loss_count(reg_loss_count), .track_count(reg_track_count),
    .status_locked, .status_fail, .status_state, .status_band, .clock_absent,
    .loss_event, .restart_event
  );

  // pclk to clk_div
  logic       enable, track_en, force_band, restart;
  logic [8:0] forced_band;
  logic [7:0] lock_count;
  logic [9:0] loss_count;
  logic [3:0] track_count;

  // the register block's reset values, for the clk_div side until the first handshake
  localparam logic [9:0] LOSS_COUNT_RESET = 10'd288;

  dll_sync_level #(.WIDTH(2), .RESET_VALUE(2'b11)) level_sync (
    .clk(clk_div), .rst_n(div_cross_n),
    .in({reg_enable, reg_track_en}), .out({enable, track_en})
  );

  dll_sync_bus #(.WIDTH(10), .RESET_VALUE(10'd0)) band_sync (
    .source_clk(pclk), .source_rst_n(pclk_cross_n), .data_in({reg_force_band, reg_forced_band}),
    .dest_clk(clk_div), .dest_rst_n(div_cross_n), .data_out({force_band, forced_band})
  );

  dll_sync_bus #(.WIDTH(22), .RESET_VALUE({4'd4, LOSS_COUNT_RESET, 8'd32})) lockcfg_sync (
    .source_clk(pclk), .source_rst_n(pclk_cross_n),
    .data_in({reg_track_count, reg_loss_count, reg_lock_count}),
    .dest_clk(clk_div), .dest_rst_n(div_cross_n),
    .data_out({track_count, loss_count, lock_count})
  );

  dll_sync_pulse restart_sync (
    .source_clk(pclk), .source_rst_n(pclk_cross_n), .pulse_in(reg_restart),
    .dest_clk(clk_div), .dest_rst_n(div_cross_n), .pulse_out(restart)
  );

  // sequencer and output flops
  logic [8:0] band_next, band;
  logic [1:0] pre_next;
  logic       cp_en_next, lock_lost, restarted;
  logic [2:0] state_code;

  dll_sequencer sequencer (
    .clk_div, .rst_n(div_run_n), .late_seen, .early_seen, .guard, .cmp_hi, .cmp_lo,
    .enable, .track_en, .force_band, .forced_band, .lock_count, .loss_count, .track_count,
    .restart, .band_next, .pre_next, .cp_en_next, .band, .state_code, .locked, .fail,
    .lock_lost, .restarted
  );

  dll_band_out band_out (
    .clk_div, .rst_n(div_run_n), .band_next, .pre_next, .cp_en_next, .c, .f, .pre, .cp_en
  );

  // clk_div to pclk
  dll_sync_pulse loss_sync (
    .source_clk(clk_div), .source_rst_n(div_cross_n), .pulse_in(lock_lost),
    .dest_clk(pclk), .dest_rst_n(pclk_cross_n), .pulse_out(loss_event)
  );

  dll_sync_pulse restarted_sync (
    .source_clk(clk_div), .source_rst_n(div_cross_n), .pulse_in(restarted),
    .dest_clk(pclk), .dest_rst_n(pclk_cross_n), .pulse_out(restart_event)
  );

  dll_sync_bus #(.WIDTH(14), .RESET_VALUE(14'd0)) status_sync (
    .source_clk(clk_div), .source_rst_n(div_cross_n),
    .data_in({locked, fail, state_code, band}),
    .dest_clk(pclk), .dest_rst_n(pclk_cross_n),
    .data_out({status_locked, status_fail, status_state, status_band})
  );

endmodule
