// APB register block on pclk, with the event counters
module dll_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        enable,
  output logic        track_en,
  output logic        force_band,
  output logic [8:0]  forced_band,
  output logic        restart,
  output logic [7:0]  lock_count,
  output logic [9:0]  loss_count,
  output logic [3:0]  track_count,
  input  logic        status_locked,
  input  logic        status_fail,
  input  logic [2:0]  status_state,
  input  logic [8:0]  status_band,
  input  logic        clock_absent,
  input  logic        loss_event,
  input  logic        restart_event
);

  localparam logic [4:0] ADDR_CTRL    = 5'h00;
  localparam logic [4:0] ADDR_BAND    = 5'h04;
  localparam logic [4:0] ADDR_STATUS  = 5'h08;
  localparam logic [4:0] ADDR_LOCKCFG = 5'h0C;
  localparam logic [4:0] ADDR_EVENTS  = 5'h10;

  // The loss count must cover the slowest recovery from a band step, 2u / (8 delta) divided
  // cycles over every lock point of the measured sets (benches/lockrange.py), with margin.
  localparam logic [9:0] LOSS_COUNT_RESET = 10'd288;

  // state of the sequencer while the watchdog holds it
  localparam logic [2:0] STATE_PRESET = 3'd1;

  logic        mapped, write;
  logic [15:0] loss_total, restart_total;
  logic        clock_absent_d, locked_at_outage;
  logic [4:0]  status_hold;

  assign mapped = (paddr == ADDR_CTRL) || (paddr == ADDR_BAND) || (paddr == ADDR_STATUS) ||
                  (paddr == ADDR_LOCKCFG) || (paddr == ADDR_EVENTS);
  assign write   = psel && penable && pwrite && mapped;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !mapped;

  // The control registers change only on a write, and the event counters and the status hold
  // only on an event, a clear or an outage, so each group runs on its own gated clock.
  logic config_clk, event_clk, event_enable;

  dll_clock_gate config_gate (.clk(pclk), .enable(write), .gated_clk(config_clk));

  assign event_enable = (write && paddr == ADDR_EVENTS) || loss_event || restart_event ||
                        locked_at_outage || clock_absent || status_hold != 5'd0;

  dll_clock_gate event_gate (.clk(pclk), .enable(event_enable), .gated_clk(event_clk));

  // control registers
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn)
      restart <= 1'b0;
    else
      restart <= write && paddr == ADDR_CTRL && pwdata[1];

  always_ff @(posedge config_clk or negedge presetn)
    if (!presetn) begin
      enable      <= 1'b1;
      track_en    <= 1'b1;
      force_band  <= 1'b0;
      forced_band <= 9'd0;
      lock_count  <= 8'd32;
      loss_count  <= LOSS_COUNT_RESET;
      track_count <= 4'd4;
    end else begin
      if (write && paddr == ADDR_CTRL) begin
        enable     <= pwdata[0];
        track_en   <= pwdata[2];
        force_band <= pwdata[3];
      end
      if (write && paddr == ADDR_BAND)
        forced_band <= pwdata[8:0];
      if (write && paddr == ADDR_LOCKCFG) begin
        lock_count  <= pwdata[7:0];
        loss_count  <= pwdata[17:8];
        track_count <= pwdata[23:20];
      end
    end

  // event counters, saturating; a clock outage while locked counts as a loss
  assign locked_at_outage = clock_absent && !clock_absent_d && status_locked;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn)
      clock_absent_d <= 1'b0;
    else
      clock_absent_d <= clock_absent;

  always_ff @(posedge event_clk or negedge presetn)
    if (!presetn) begin
      loss_total    <= '0;
      restart_total <= '0;
    end else begin
      if (write && paddr == ADDR_EVENTS && pwdata[0])
        loss_total <= '0;
      else if ((loss_event || locked_at_outage) && loss_total != 16'hffff)
        loss_total <= loss_total + 16'd1;
      if (write && paddr == ADDR_EVENTS && pwdata[16])
        restart_total <= '0;
      else if (restart_event && restart_total != 16'hffff)
        restart_total <= restart_total + 16'd1;
    end

  // The status crossing stops with clk_div, so it shows the last running state through an
  // outage and for a few cycles after the clock returns. STATUS shows the held sequencer instead,
  // until 16 APB cycles after the outage, by when a value sent after it has arrived as long as
  // pclk runs at most four times faster than clk_div (as the watchdog needs too).
  always_ff @(posedge event_clk or negedge presetn)
    if (!presetn)
      status_hold <= '0;
    else if (clock_absent)
      status_hold <= 5'd16;
    else if (status_hold != 5'd0)
      status_hold <= status_hold - 5'd1;

  // read mux
  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        ADDR_CTRL:    prdata = {28'd0, force_band, track_en, 1'b0, enable};
        ADDR_BAND:    prdata = {23'd0, forced_band};
        ADDR_STATUS:  prdata = (clock_absent || status_hold != 5'd0) ?
                               {25'd0, STATE_PRESET, 1'b0, !clock_absent, 2'd0} :
                               {7'd0, status_band, 9'd0, status_state, 1'b0, 1'b1, status_fail,
                                status_locked};
        ADDR_LOCKCFG: prdata = {8'd0, track_count, 2'd0, loss_count, lock_count};
        ADDR_EVENTS:  prdata = {restart_total, loss_total};
        default:      prdata = '0;
      endcase
  end

endmodule
