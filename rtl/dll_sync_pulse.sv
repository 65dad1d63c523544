// Toggle synchroniser for single-cycle pulses, with the toggle returned as an acknowledge.
// A pulse that arrives while the previous one is still crossing is held and sent next, so
// pulses are never dropped at any clock ratio. Two or more pulses held at once merge into one.
module dll_sync_pulse (
  input  logic source_clk,
  input  logic source_rst_n,
  input  logic pulse_in,
  input  logic dest_clk,
  input  logic dest_rst_n,
  output logic pulse_out
);

  logic request, pending;
  logic [1:0] ack_sync;
  logic [2:0] request_sync;

  // source side
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request  <= 1'b0;
      pending  <= 1'b0;
      ack_sync <= 2'b00;
    end else begin
      ack_sync <= {ack_sync[0], request_sync[2]};
      if (request == ack_sync[1] && (pulse_in || pending)) begin
        request <= ~request;
        pending <= 1'b0;
      end else if (pulse_in) begin
        pending <= 1'b1;
      end
    end

  // destination side
  always_ff @(posedge dest_clk or negedge dest_rst_n)
    if (!dest_rst_n) request_sync <= 3'b000;
    else             request_sync <= {request_sync[1:0], request};

  assign pulse_out = request_sync[2] ^ request_sync[1];

endmodule
