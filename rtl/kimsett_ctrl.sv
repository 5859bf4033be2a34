module kimsett_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        comp_hi,
  input  logic        comp_lo,
  input  logic        track_enable,
  input  logic        start_closing,
  input  logic [4:0]  preset_band,
  output logic [30:0] th,
  output logic [4:0]  band,
  output logic        slew_bypass,
  output logic        precharge,
  output logic        inner,
  output logic        locked,
  output logic        loss_of_lock,
  output logic        search_done,
  output logic        band_at_limit
);

  // comparator synchronizers
  logic above;
  logic below;

  sync2 #(.WIDTH(2)) comparator_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     ({comp_hi, comp_lo}),
    .q     ({above, below})
  );

  // closing stage of the search
  logic load;
  logic search_up;
  logic search_down;

  band_search search (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .start_closing (start_closing),
    .band          (band),
    .above         (above),
    .below         (below),
    .load          (load),
    .step_up       (search_up),
    .step_down     (search_down),
    .done          (search_done),
    .slew_bypass   (slew_bypass),
    .precharge     (precharge),
    .inner         (inner)
  );

  // tracking hops
  logic hop_up;
  logic hop_down;

  band_tracker tracker (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .enable   (search_done && track_enable),
    .above    (above),
    .below    (below),
    .band     (band),
    .hop_up   (hop_up),
    .hop_down (hop_down),
    .at_limit (band_at_limit)
  );

  // band register and thermometer code
  logic [4:0] band_next;

  always_comb begin
    band_next = band;
    if (load)
      band_next = preset_band;
    else if (search_up || hop_up)
      band_next = band + 1'b1;
    else if (search_down || hop_down)
      band_next = band - 1'b1;
  end

  function automatic logic [30:0] thermometer(input logic [4:0] code);
    for (int i = 0; i < 31; i++)
      thermometer[i] = (code > 5'(i));
  endfunction

  // each unit switch is driven from its own flop, so a band change never
  // glitches through the decoder into the band bias. Reset loads the preset,
  // so the band bias keeps the band it was started in while reset is held.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= preset_band;
      th   <= thermometer(preset_band);
    end else begin
      band <= band_next;
      th   <= thermometer(band_next);
    end
  end

  // lock detector
  lock_detect lock (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .fb           (fb),
    .enable       (search_done),
    .in_window    (!above && !below),
    .at_limit     (band_at_limit),
    .locked       (locked),
    .loss_of_lock (loss_of_lock)
  );

endmodule
