module kimsett_model_top
  import kimsett_model_pkg::*;
(
  input  logic            ref_clk,
  input  logic            ref_rst_n,
  input  logic            pclk,
  input  logic            presetn,
  input  logic            psel,
  input  logic            penable,
  input  logic            pwrite,
  input  logic [7:0]      paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready,
  output logic            pslverr,
  input  real             temperature,
  output logic            fb,
  output logic [4:0]      band,
  output logic            locked,
  output logic            loss_of_lock,
  output logic            search_done,
  output logic            search_failed,
  output logic            band_at_limit,
  output logic            ref_missing,
  output filter_segment_t filter,
  output real             band_position
);

  timeunit 1fs;
  timeprecision 1fs;

  logic           enable;
  logic [30:0]    th;
  logic           slew_bypass;
  logic           precharge;
  logic           inner;
  logic [1:0]     div_sel;
  logic [1:0]     win_code;
  logic           comp_hi;
  logic           comp_lo;
  logic           up;
  logic           dn;
  real            pump_current;
  real            pump_kick;
  int             pump_updates;
  int             filter_id;
  int             band_id;
  phase_segment_t phase;
  int             phase_id;

  // logic
  kimsett_ctrl logic_block (
    .ref_clk       (ref_clk),
    .ref_rst_n     (ref_rst_n),
    .pclk          (pclk),
    .presetn       (presetn),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .fb            (fb),
    .comp_hi       (comp_hi),
    .comp_lo       (comp_lo),
    .enable        (enable),
    .th            (th),
    .band          (band),
    .slew_bypass   (slew_bypass),
    .precharge     (precharge),
    .inner         (inner),
    .div_sel       (div_sel),
    .win_code      (win_code),
    .locked        (locked),
    .loss_of_lock  (loss_of_lock),
    .search_done   (search_done),
    .search_failed (search_failed),
    .band_at_limit (band_at_limit),
    .ref_missing   (ref_missing)
  );

  // phase detector, pump and filter
  kimsett_pfd_model pfd (
    .ref_clk (ref_clk),
    .fb      (fb),
    .up      (up),
    .dn      (dn)
  );

  kimsett_pump_model pump (
    .up           (up),
    .dn           (dn),
    .th           (th),
    .filter       (filter),
    .temperature  (temperature),
    .current      (pump_current),
    .kick         (pump_kick),
    .update_count (pump_updates)
  );

  kimsett_filter_model loop_filter (
    .current      (pump_current),
    .kick         (pump_kick),
    .update_count (pump_updates),
    .precharge    (precharge),
    .segment      (filter),
    .segment_id   (filter_id)
  );

  // band bias, ring and divider
  kimsett_band_bias_model band_bias (
    .th          (th),
    .slew_bypass (slew_bypass),
    .position    (band_position),
    .position_id (band_id)
  );

  kimsett_oscillator_model ring (
    .enable        (enable),
    .ref_clk       (ref_clk),
    .filter        (filter),
    .filter_id     (filter_id),
    .band_position (band_position),
    .band_id       (band_id),
    .temperature   (temperature),
    .segment       (phase),
    .segment_id    (phase_id)
  );

  kimsett_divider_model divider (
    .enable   (enable),
    .div_sel  (div_sel),
    .phase    (phase),
    .phase_id (phase_id),
    .fb       (fb)
  );

  // window comparators
  kimsett_comparator_model comparators (
    .ref_clk  (ref_clk),
    .inner    (inner),
    .win_code (win_code),
    .filter   (filter),
    .comp_hi  (comp_hi),
    .comp_lo  (comp_lo)
  );

endmodule
