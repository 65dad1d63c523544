// Clock watchdog: pclk sends a toggle through clk_div and back, and declares clk_div absent
// when no echo has returned for LIMIT pclk cycles. The echo round trip is about 3 clk_div plus
// 3 pclk cycles, so LIMIT = 16 holds for pclk up to about four times clk_div.
module dll_watchdog #(
  parameter int LIMIT = 16
) (
  input  logic pclk,
  input  logic presetn,
  input  logic clk_div,
  input  logic div_rst_n,
  output logic clock_absent
);

  logic       request;
  logic [1:0] echo_sync;
  logic [1:0] request_sync;
  logic [$clog2(LIMIT+1)-1:0] silent;

  // echo on clk_div, outside the run reset so that it keeps going through an outage
  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) request_sync <= 2'b00;
    else            request_sync <= {request_sync[0], request};

  // request and time-out on pclk
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      request      <= 1'b0;
      echo_sync    <= 2'b00;
      silent       <= '0;
      clock_absent <= 1'b0;
    end else begin
      echo_sync <= {echo_sync[0], request_sync[1]};
      if (echo_sync[1] == request) begin
        request      <= ~request;
        silent       <= '0;
        clock_absent <= 1'b0;
      end else if (silent == LIMIT[$bits(silent)-1:0] - 1'b1) begin
        clock_absent <= 1'b1;
      end else begin
        silent <= silent + 1'b1;
      end
    end

endmodule
