module band_search #(
  parameter int PRECHARGE_CYCLES = 8,
  parameter int DECIDE_CYCLES    = 88,
  parameter int SETTLE_CYCLES    = 160,
  parameter int MAX_STEPS        = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start_search,
  input  logic       start_closing,
  input  logic [4:0] preset_band,
  input  logic [4:0] band,
  input  logic       above,
  input  logic       below,
  output logic       load,
  output logic [4:0] load_band,
  output logic       step_up,
  output logic       step_down,
  output logic       done,
  output logic       failed,
  output logic       slew_bypass,
  output logic       precharge,
  output logic       inner
);

  localparam int TRIAL_CYCLES = PRECHARGE_CYCLES + DECIDE_CYCLES;
  localparam int LONGEST_WAIT = (TRIAL_CYCLES > SETTLE_CYCLES) ? TRIAL_CYCLES : SETTLE_CYCLES;
  localparam int WAIT_WIDTH   = $clog2(LONGEST_WAIT);
  localparam int STEP_WIDTH   = $clog2(MAX_STEPS + 1);

  typedef enum logic [1:0] {
    IDLE,
    TRIAL,
    CLOSING,
    DONE
  } state_t;

  state_t                state;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic [STEP_WIDTH-1:0] steps;
  logic [4:0]            trial_bit;

  wire high       = above && !below;
  wire low        = below && !above;
  wire precharged = (wait_count == WAIT_WIDTH'(PRECHARGE_CYCLES - 1));
  wire decided    = (wait_count == WAIT_WIDTH'(TRIAL_CYCLES - 1));
  wire settled    = (wait_count == WAIT_WIDTH'(SETTLE_CYCLES - 1));
  wire may_step   = (steps != STEP_WIDTH'(MAX_STEPS));
  wire want_up    = high && band != 5'd31;
  wire want_down  = low && band != 5'd0;

  // trial bit kept when vint is above the inner window, cleared when below
  wire [4:0] kept = low ? (load_band & ~trial_bit) : load_band;

  assign done = (state == DONE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      wait_count  <= '0;
      steps       <= '0;
      trial_bit   <= '0;
      load        <= 1'b0;
      load_band   <= '0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      failed      <= 1'b0;
      slew_bypass <= 1'b1;
      precharge   <= 1'b0;
      inner       <= 1'b0;
    end else if (clear) begin
      state       <= IDLE;
      wait_count  <= '0;
      steps       <= '0;
      load        <= 1'b0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      failed      <= 1'b0;
      slew_bypass <= 1'b1;
      precharge   <= 1'b0;
      inner       <= 1'b0;
    end else begin
      load      <= 1'b0;
      step_up   <= 1'b0;
      step_down <= 1'b0;

      case (state)
        IDLE: begin
          if (start_search) begin
            load       <= 1'b1;
            load_band  <= 5'b10000;
            trial_bit  <= 5'b10000;
            wait_count <= '0;
            precharge  <= 1'b1;
            inner      <= 1'b1;
            state      <= TRIAL;
          end else if (start_closing) begin
            load       <= 1'b1;
            load_band  <= preset_band;
            wait_count <= '0;
            steps      <= '0;
            inner      <= 1'b0;
            precharge  <= 1'b0;
            state      <= CLOSING;
          end
        end

        // precharge to mid-window, then decide on the inner window
        TRIAL: begin
          wait_count <= wait_count + 1'b1;
          if (precharged)
            precharge <= 1'b0;

          if (decided) begin
            wait_count <= '0;
            if ((high || low) && trial_bit != 5'b00001) begin
              load      <= 1'b1;
              load_band <= kept | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              precharge <= 1'b1;
            end else begin
              // inside the inner window ends the search early
              if (low) begin
                load      <= 1'b1;
                load_band <= kept;
              end
              steps <= '0;
              inner <= 1'b0;
              state <= CLOSING;
            end
          end
        end

        // settle on the full window and step by one code at most twice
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
            // vint still outside the window fails the search
            failed      <= above || below;
            slew_bypass <= 1'b0;
            state       <= DONE;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

endmodule
