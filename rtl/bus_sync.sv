module bus_sync #(
  parameter int WIDTH = 1
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] d,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] q
);

  // the handshake runs continuously, so either side comes back to the
  // source value within one round trip after a reset of its own.
  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_seen;
  logic             acknowledge;
  logic             acknowledge_seen;

  sync2 acknowledge_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_seen)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (request == acknowledge_seen) begin
      held    <= d;
      request <= ~request;
    end
  end

  // held is stable from the request toggle until the acknowledge returns
  sync2 request_sync (
    .clk   (destination_clk),
    .rst_n (destination_rst_n),
    .d     (request),
    .q     (request_seen)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      q           <= '0;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      q           <= held;
      acknowledge <= request_seen;
    end
  end

endmodule
