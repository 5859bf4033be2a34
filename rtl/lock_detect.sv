module lock_detect #(
  parameter int WINDOW_CYCLES = 64,
  parameter int COUNT_WIDTH   = 8
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb,
  input  logic enable,
  input  logic in_window,
  input  logic at_limit,
  output logic locked,
  output logic loss_of_lock,
  output logic lock_lost
);

  localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES);
  localparam int DRIFT_WIDTH  = 4;

  // gray-coded fb cycle counter
  logic                   fb_rst_n;
  logic [COUNT_WIDTH-1:0] fb_binary;
  logic [COUNT_WIDTH-1:0] fb_gray;

  reset_sync fb_reset (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_n_sync (fb_rst_n)
  );

  wire [COUNT_WIDTH-1:0] fb_binary_next = fb_binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end
  end

  // in lock the fb edges land on the rising reference edge, so the count
  // is taken on the falling edge, half a period away from its changes.
  logic [COUNT_WIDTH-1:0] gray_meta;
  logic [COUNT_WIDTH-1:0] gray_sample;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_sample <= '0;
    end else begin
      gray_meta   <= fb_gray;
      gray_sample <= gray_meta;
    end
  end

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    for (int i = COUNT_WIDTH - 1; i >= 0; i--)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // window arithmetic
  logic [WINDOW_WIDTH-1:0] window_count;
  logic [COUNT_WIDTH-1:0]  window_start;
  logic                    primed;
  logic                    good_before;
  logic [DRIFT_WIDTH-1:0]  drift;

  wire                          window_end = (window_count == WINDOW_WIDTH'(WINDOW_CYCLES - 1));
  wire [COUNT_WIDTH-1:0]        fb_now     = gray_to_binary(gray_sample);
  wire [COUNT_WIDTH-1:0]        fb_count   = fb_now - window_start;
  wire signed [COUNT_WIDTH:0]   error      = $signed({1'b0, fb_count}) - (COUNT_WIDTH+1)'(WINDOW_CYCLES);
  wire                          exact      = (error == '0);
  wire                          gross      = (error > 1) || (error < -1);

  // the window counts are differences of one running count, so a sampling
  // error of one cycle cancels in the sum instead of accumulating.
  wire signed [DRIFT_WIDTH-1:0] drift_next = $signed(drift) + $signed(error[DRIFT_WIDTH-1:0]);
  wire                          drifted    = (drift_next > 1) || (drift_next < -1);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= '0;
      window_start <= '0;
      primed       <= 1'b0;
      good_before  <= 1'b0;
      drift        <= '0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
      lock_lost    <= 1'b0;
    end else begin
      lock_lost <= 1'b0;

      if (!enable) begin
        window_count <= '0;
        primed       <= 1'b0;
        good_before  <= 1'b0;
        locked       <= 1'b0;
      end else if (!primed) begin
        // the first window starts on the cycle that enable is seen
        window_count <= '0;
        window_start <= fb_now;
        primed       <= 1'b1;
      end else begin
        window_count <= window_count + 1'b1;

        if (window_end)
          window_start <= fb_now;

        if (window_end) begin
          if (locked) begin
            drift <= drift_next;
            if (gross || drifted) begin
              locked       <= 1'b0;
              loss_of_lock <= 1'b1;
              lock_lost    <= 1'b1;
              good_before  <= 1'b0;
            end
          end else begin
            good_before <= exact;
            if (exact && good_before && in_window) begin
              locked <= 1'b1;
              drift  <= '0;
            end
          end
        end

        if (locked && at_limit) begin
          locked       <= 1'b0;
          loss_of_lock <= 1'b1;
          lock_lost    <= 1'b1;
          good_before  <= 1'b0;
        end
      end
    end
  end

endmodule
