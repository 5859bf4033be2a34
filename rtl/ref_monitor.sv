module ref_monitor #(
  parameter int TIMEOUT_CYCLES = 32
) (
  input  logic pclk,
  input  logic presetn,
  input  logic ref_clk,
  output logic ref_missing
);

  localparam int COUNT_WIDTH = $clog2(TIMEOUT_CYCLES);

  logic                   request;
  logic                   echo;
  logic                   answer;
  logic [COUNT_WIDTH-1:0] wait_count;

  // the echo flops take presetn, not the reference reset, so that the monitor
  // answers while the reference domain is held in reset. They hold 0 with a
  // 0 input when the reset is released, so the release cannot upset them.
  sync2 echo_sync (
    .clk   (ref_clk),
    .rst_n (presetn),
    .d     (request),
    .q     (echo)
  );

  sync2 answer_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     (echo),
    .q     (answer)
  );

  // round trip through the reference domain
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      request     <= 1'b0;
      wait_count  <= '0;
      ref_missing <= 1'b0;
    end else if (answer == request) begin
      request     <= ~request;
      wait_count  <= '0;
      ref_missing <= 1'b0;
    end else if (wait_count == COUNT_WIDTH'(TIMEOUT_CYCLES - 1)) begin
      ref_missing <= 1'b1;
    end else begin
      wait_count <= wait_count + 1'b1;
    end
  end

endmodule
