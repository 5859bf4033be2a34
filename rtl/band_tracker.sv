module band_tracker #(
  parameter int RUN_CYCLES     = 16,
  parameter int HOLDOFF_CYCLES = 5400
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       above,
  input  logic       below,
  input  logic [4:0] band,
  output logic       hop_up,
  output logic       hop_down,
  output logic       at_limit
);

  localparam int RUN_WIDTH     = $clog2(RUN_CYCLES + 1);
  localparam int HOLDOFF_WIDTH = $clog2(HOLDOFF_CYCLES + 1);

  logic [RUN_WIDTH-1:0]     run_count;
  logic                     run_high;
  logic [HOLDOFF_WIDTH-1:0] holdoff;

  wire outside   = above ^ below;
  wire qualified = (run_count == RUN_WIDTH'(RUN_CYCLES));
  wire top       = (band == 5'd31);
  wire bottom    = (band == 5'd0);
  wire blocked   = run_high ? top : bottom;
  wire hop       = enable && qualified && !blocked && holdoff == '0;

  // consecutive cycles outside on one side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_count <= '0;
      run_high  <= 1'b0;
    end else begin
      run_high <= above;
      if (!outside || above != run_high || hop)
        run_count <= (outside && !hop) ? RUN_WIDTH'(1) : '0;
      else if (!qualified)
        run_count <= run_count + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      holdoff  <= '0;
      hop_up   <= 1'b0;
      hop_down <= 1'b0;
      at_limit <= 1'b0;
    end else begin
      hop_up   <= hop && run_high;
      hop_down <= hop && !run_high;
      // the flag needs the same qualified run and expired hold-off as a hop,
      // so neither a comparator flicker nor the slewing ramp of the hop into
      // the end band reaches the sticky loss_of_lock.
      at_limit <= qualified && blocked && holdoff == '0;
      if (hop)
        holdoff <= HOLDOFF_WIDTH'(HOLDOFF_CYCLES - 1);
      else if (holdoff != '0)
        holdoff <= holdoff - 1'b1;
    end
  end

endmodule
