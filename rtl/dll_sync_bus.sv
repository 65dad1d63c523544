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

  logic             request, ack, send, take, source_data_clk, dest_data_clk;
  logic [WIDTH-1:0] hold;
  logic [1:0]       ack_sync, request_sync;

  // The data registers load once a round trip, so they run on gated clocks.
  assign send = request == ack_sync[1];
  assign take = request_sync[1] != ack;

  dll_clock_gate source_gate (.clk(source_clk), .enable(send), .gated_clk(source_data_clk));
  dll_clock_gate dest_gate (.clk(dest_clk), .enable(take), .gated_clk(dest_data_clk));

  // source side
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request  <= 1'b0;
      ack_sync <= 2'b00;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      if (send)
        request <= ~request;
    end

  always_ff @(posedge source_data_clk or negedge source_rst_n)
    if (!source_rst_n) hold <= RESET_VALUE;
    else               hold <= data_in;

  // destination side: hold is stable while request and ack differ
  always_ff @(posedge dest_clk or negedge dest_rst_n)
    if (!dest_rst_n) begin
      request_sync <= 2'b00;
      ack          <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (take)
        ack <= request_sync[1];
    end

  always_ff @(posedge dest_data_clk or negedge dest_rst_n)
    if (!dest_rst_n) data_out <= RESET_VALUE;
    else             data_out <= hold;

endmodule
