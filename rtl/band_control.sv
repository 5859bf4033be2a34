module band_control #(
  parameter int HOLDOFF_CYCLES = 5400
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        comp_hi,
  input  logic        comp_lo,
  input  logic        clear,
  input  logic        start_search,
  input  logic        start_closing,
  input  logic [4:0]  preset_band,
  input  logic        track_enable,
  input  logic        force_enable,
  input  logic [4:0]  force_band,
  output logic [30:0] th,
  output logic [4:0]  band,
  output logic        slew_bypass,
  output logic        precharge,
  output logic        inner,
  output logic        locked,
  output logic        loss_of_lock,
  output logic        lock_lost,
  output logic        search_done,
  output logic        search_failed,
  output logic        band_at_limit,
  output logic        hop_up,
  output logic        hop_down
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

  // search
  logic       load;
  logic [4:0] load_band;
  logic       search_up;
  logic       search_down;

  band_search search (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .clear         (clear),
    .start_search  (start_search),
    .start_closing (start_closing),
    .preset_band   (preset_band),
    .band          (band),
    .above         (above),
    .below         (below),
    .load          (load),
    .load_band     (load_band),
    .step_up       (search_up),
    .step_down     (search_down),
    .done          (search_done),
    .failed        (search_failed),
    .slew_bypass   (slew_bypass),
    .precharge     (precharge),
    .inner         (inner)
  );

  // tracking hops
  band_tracker #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) tracker (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .enable   (search_done && track_enable && !force_enable && !clear),
    .above    (above),
    .below    (below),
    .band     (band),
    .hop_up   (hop_up),
    .hop_down (hop_down),
    .at_limit (band_at_limit)
  );

  // band register
  band_counter counter (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .preset_band  (preset_band),
    .force_enable (force_enable),
    .force_band   (force_band),
    .load         (load),
    .load_band    (load_band),
    .step_up      (search_up || hop_up),
    .step_down    (search_down || hop_down),
    .band         (band),
    .th           (th)
  );

  // lock detector, also run at a forced band
  lock_detect lock (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .fb           (fb),
    .enable       (search_done || (force_enable && !clear)),
    .in_window    (!above && !below),
    .at_limit     (band_at_limit),
    .locked       (locked),
    .loss_of_lock (loss_of_lock),
    .lock_lost    (lock_lost)
  );

endmodule
