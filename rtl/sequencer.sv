module sequencer #(
  parameter int STARTUP_CYCLES = 100
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic restart_toggle,
  input  logic force_enable,
  output logic clear,
  output logic start_search
);

  localparam int COUNT_WIDTH = $clog2(STARTUP_CYCLES);

  typedef enum logic [1:0] {
    OFF,
    STARTUP,
    RUN
  } state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic                   restart_before;
  logic                   force_before;

  wire restart = (restart_toggle != restart_before);
  wire changed = (force_enable != force_before);

  // a change of band_force_enable starts the sequence again
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      count          <= '0;
      restart_before <= 1'b0;
      force_before   <= 1'b0;
    end else begin
      restart_before <= restart_toggle;
      force_before   <= force_enable;

      if (!enable) begin
        state <= OFF;
      end else if (state == OFF || restart || changed) begin
        state <= STARTUP;
        count <= '0;
      end else if (state == STARTUP) begin
        if (count == COUNT_WIDTH'(STARTUP_CYCLES - 1))
          state <= RUN;
        else
          count <= count + 1'b1;
      end
    end
  end

  // the search must not start in the cycle in which a change of force is seen
  assign clear        = (state != RUN) || changed;
  assign start_search = (state == RUN) && !changed && !force_enable;

endmodule
