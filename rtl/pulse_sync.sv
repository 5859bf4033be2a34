module pulse_sync (
  input  logic source_clk,
  input  logic source_rst_n,
  input  logic pulse,
  input  logic destination_clk,
  input  logic destination_rst_n,
  output logic q
);

  // pulses closer together than three destination cycles merge, and a reset
  // of one side alone can give one spurious pulse.
  logic toggle;
  logic toggle_seen;
  logic toggle_before;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n)
      toggle <= 1'b0;
    else if (pulse)
      toggle <= ~toggle;
  end

  sync2 toggle_sync (
    .clk   (destination_clk),
    .rst_n (destination_rst_n),
    .d     (toggle),
    .q     (toggle_seen)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      toggle_before <= 1'b0;
      q             <= 1'b0;
    end else begin
      toggle_before <= toggle_seen;
      q             <= toggle_seen ^ toggle_before;
    end
  end

endmodule
