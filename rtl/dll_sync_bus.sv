// Handshake crossing for a multi-bit value. The source keeps sending its latest value, so the
// destination follows every change within a few cycles of both clocks.
module dll_sync_bus #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] data_in,
  input  logic             dest_clk,
  input  logic             dest_rst_n,
  output logic [WIDTH-1:0] data_out
);

  logic             request, ack;
  logic [WIDTH-1:0] hold;
  logic [1:0]       ack_sync, request_sync;

  // source side
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request  <= 1'b0;
      hold     <= RESET_VALUE;
      ack_sync <= 2'b00;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      if (request == ack_sync[1]) begin
        hold    <= data_in;
        request <= ~request;
      end
    end

  // destination side: hold is stable while request and ack differ
  always_ff @(posedge dest_clk or negedge dest_rst_n)
    if (!dest_rst_n) begin
      request_sync <= 2'b00;
      ack          <= 1'b0;
      data_out     <= RESET_VALUE;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != ack) begin
        data_out <= hold;
        ack      <= request_sync[1];
      end
    end

endmodule
