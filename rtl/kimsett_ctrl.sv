// Only window code 0 keeps the window inside the pump's and the V-to-I's measured ranges at every
// corner, so the decoded span is that code alone.
// The hold-off covers a tracking hop at its slowest (ss, -40 C, down): 0.05 us before the unit
// current moves, 10.35 us from 10 to 90 % and 4 R C1 of 0.36 us, with 25 % margin 13.45 us,
// rounded up to 5400 cycles. The slowest up hop (ss, -40 C) takes 0.31 and 9.36 us.
module kimsett_ctrl #(
  parameter int HOLDOFF_CYCLES = 5400,
  parameter int WINDOW_MIN     = 0,
  parameter int WINDOW_MAX     = 0
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        fb,
  input  logic        comp_hi,
  input  logic        comp_lo,
  output logic        enable,
  output logic [30:0] th,
  output logic [4:0]  band,
  output logic        slew_bypass,
  output logic        precharge,
  output logic        inner,
  output logic [1:0]  div_sel,
  output logic [1:0]  win_code,
  output logic        locked,
  output logic        loss_of_lock,
  output logic        search_done,
  output logic        search_failed,
  output logic        band_at_limit,
  output logic        ref_missing
);

  // register block
  logic       track_enable;
  logic       force_enable;
  logic [4:0] force_band;
  logic       restart_toggle;
  logic       ref_locked;
  logic       ref_search_done;
  logic       ref_search_failed;
  logic       ref_band_at_limit;
  logic [4:0] current_band;
  logic       hop_up_seen;
  logic       hop_down_seen;
  logic       lock_lost_seen;

  apb_registers #(
    .WINDOW_MIN (WINDOW_MIN),
    .WINDOW_MAX (WINDOW_MAX)
  ) registers (
    .pclk              (pclk),
    .presetn           (presetn),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .ref_locked        (ref_locked),
    .ref_search_done   (ref_search_done),
    .ref_search_failed (ref_search_failed),
    .ref_band_at_limit (ref_band_at_limit),
    .ref_missing       (ref_missing),
    .current_band      (current_band),
    .hop_up            (hop_up_seen),
    .hop_down          (hop_down_seen),
    .lock_lost         (lock_lost_seen),
    .enable            (enable),
    .track_enable      (track_enable),
    .force_enable      (force_enable),
    .force_band        (force_band),
    .restart_toggle    (restart_toggle),
    .div_sel           (div_sel),
    .win_code          (win_code),
    .locked            (locked),
    .loss_of_lock      (loss_of_lock),
    .search_done       (search_done),
    .search_failed     (search_failed),
    .band_at_limit     (band_at_limit)
  );

  ref_monitor monitor (
    .pclk        (pclk),
    .presetn     (presetn),
    .ref_clk     (ref_clk),
    .ref_missing (ref_missing)
  );

  // reference domain reset
  logic rst_n;

  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .rst_n_sync (rst_n)
  );

  // control into the reference domain; the bits cross together, so that one
  // CTRL write never lets tracking start before its restart is seen
  logic       sequence_enable;
  logic       tracking;
  logic       forced;
  logic [4:0] forced_band;
  logic       restart_seen;

  bus_sync #(.WIDTH(9)) control_sync (
    .source_clk        (pclk),
    .source_rst_n      (presetn),
    .d                 ({restart_toggle, enable, track_enable, force_enable, force_band}),
    .destination_clk   (ref_clk),
    .destination_rst_n (rst_n),
    .q                 ({restart_seen, sequence_enable, tracking, forced, forced_band})
  );

  // start-up sequencer
  logic clear;
  logic start_search;

  sequencer sequence_control (
    .clk            (ref_clk),
    .rst_n          (rst_n),
    .enable         (sequence_enable),
    .restart_toggle (restart_seen),
    .force_enable   (forced),
    .clear          (clear),
    .start_search   (start_search)
  );

  // search, band counter, tracker and lock detector
  logic core_locked;
  logic core_search_done;
  logic core_search_failed;
  logic core_band_at_limit;
  logic lock_lost;
  logic hop_up;
  logic hop_down;

  band_control #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) core (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .comp_hi       (comp_hi),
    .comp_lo       (comp_lo),
    .clear         (clear),
    .start_search  (start_search),
    .start_closing (1'b0),
    .preset_band   (5'd0),
    .track_enable  (tracking),
    .force_enable  (forced),
    .force_band    (forced_band),
    .th            (th),
    .band          (band),
    .slew_bypass   (slew_bypass),
    .precharge     (precharge),
    .inner         (inner),
    .locked        (core_locked),
    .loss_of_lock  (),
    .lock_lost     (lock_lost),
    .search_done   (core_search_done),
    .search_failed (core_search_failed),
    .band_at_limit (core_band_at_limit),
    .hop_up        (hop_up),
    .hop_down      (hop_down)
  );

  // status into the APB domain
  sync2 #(.WIDTH(4)) status_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .d     ({core_locked, core_search_done, core_search_failed, core_band_at_limit}),
    .q     ({ref_locked, ref_search_done, ref_search_failed, ref_band_at_limit})
  );

  bus_sync #(.WIDTH(5)) band_sync (
    .source_clk        (ref_clk),
    .source_rst_n      (rst_n),
    .d                 (band),
    .destination_clk   (pclk),
    .destination_rst_n (presetn),
    .q                 (current_band)
  );

  pulse_sync hop_up_sync (
    .source_clk        (ref_clk),
    .source_rst_n      (rst_n),
    .pulse             (hop_up),
    .destination_clk   (pclk),
    .destination_rst_n (presetn),
    .q                 (hop_up_seen)
  );

  pulse_sync hop_down_sync (
    .source_clk        (ref_clk),
    .source_rst_n      (rst_n),
    .pulse             (hop_down),
    .destination_clk   (pclk),
    .destination_rst_n (presetn),
    .q                 (hop_down_seen)
  );

  pulse_sync lock_lost_sync (
    .source_clk        (ref_clk),
    .source_rst_n      (rst_n),
    .pulse             (lock_lost),
    .destination_clk   (pclk),
    .destination_rst_n (presetn),
    .q                 (lock_lost_seen)
  );

endmodule
