module band_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  preset_band,
  input  logic        force_enable,
  input  logic [4:0]  force_band,
  input  logic        load,
  input  logic [4:0]  load_band,
  input  logic        step_up,
  input  logic        step_down,
  output logic [4:0]  band,
  output logic [30:0] th
);

  logic [4:0] band_next;

  always_comb begin
    band_next = band;
    if (force_enable)
      band_next = force_band;
    else if (load)
      band_next = load_band;
    else if (step_up && band != 5'd31)
      band_next = band + 1'b1;
    else if (step_down && band != 5'd0)
      band_next = band - 1'b1;
  end

  function automatic logic [30:0] thermometer(input logic [4:0] code);
    for (int i = 0; i < 31; i++)
      thermometer[i] = (code > 5'(i));
  endfunction

  // each unit switch is driven from its own flop, so a band change never
  // glitches through the decoder into the band bias. Reset loads the preset,
  // so the band bias keeps the band it was started in while reset is held.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= preset_band;
      th   <= thermometer(preset_band);
    end else begin
      band <= band_next;
      th   <= thermometer(band_next);
    end
  end

endmodule
