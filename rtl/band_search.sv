module band_search #(
  parameter int SETTLE_CYCLES = 160,
  parameter int MAX_STEPS     = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_closing,
  input  logic [4:0] band,
  input  logic       above,
  input  logic       below,
  output logic       load,
  output logic       step_up,
  output logic       step_down,
  output logic       done,
  output logic       slew_bypass,
  output logic       precharge,
  output logic       inner
);

  localparam int WAIT_WIDTH = $clog2(SETTLE_CYCLES);
  localparam int STEP_WIDTH = $clog2(MAX_STEPS + 1);

  typedef enum logic [1:0] {
    IDLE,
    CLOSING,
    DONE
  } state_t;

  state_t                state;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic [STEP_WIDTH-1:0] steps;

  wire settled    = (wait_count == WAIT_WIDTH'(SETTLE_CYCLES - 1));
  wire may_step   = (steps != STEP_WIDTH'(MAX_STEPS));
  wire want_up    = above && !below && band != 5'd31;
  wire want_down  = below && !above && band != 5'd0;

  assign done = (state == DONE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      wait_count  <= '0;
      steps       <= '0;
      load        <= 1'b0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      slew_bypass <= 1'b1;
      precharge   <= 1'b0;
      inner       <= 1'b0;
    end else begin
      load      <= 1'b0;
      step_up   <= 1'b0;
      step_down <= 1'b0;

      case (state)
        // the closing stage starts from the preset band
        IDLE: begin
          if (start_closing) begin
            load       <= 1'b1;
            wait_count <= '0;
            steps      <= '0;
            inner      <= 1'b0;
            precharge  <= 1'b0;
            state      <= CLOSING;
          end
        end

        CLOSING: begin
          if (!settled) begin
            wait_count <= wait_count + 1'b1;
          end else if (may_step && want_up) begin
            step_up    <= 1'b1;
            steps      <= steps + 1'b1;
            wait_count <= '0;
          end else if (may_step && want_down) begin
            step_down  <= 1'b1;
            steps      <= steps + 1'b1;
            wait_count <= '0;
          end else begin
            slew_bypass <= 1'b0;
            state       <= DONE;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

endmodule
