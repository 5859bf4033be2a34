`timescale 1ps/1ps

// the ngspice shims carry at most 32 bits a port and keep the port order
// only in icarus, so the pins go through one input and two output vectors.
module kimsett_ctrl_cosim (
  input  logic [11:0] pins,
  output logic [30:0] th,
  output logic [11:0] status
);

  logic [4:0] band;
  logic       slew_bypass;
  logic       precharge;
  logic       inner;
  logic       locked;
  logic       loss_of_lock;
  logic       search_done;
  logic       band_at_limit;

  band_control core (
    .ref_clk       (pins[11]),
    .fb            (pins[10]),
    .comp_hi       (pins[9]),
    .comp_lo       (pins[8]),
    .rst_n         (pins[7]),
    .track_enable  (pins[6]),
    .start_closing (pins[5]),
    .preset_band   (pins[4:0]),
    .clear         (1'b0),
    .start_search  (1'b0),
    .force_enable  (1'b0),
    .force_band    (5'd0),
    .th            (th),
    .band          (band),
    .slew_bypass   (slew_bypass),
    .precharge     (precharge),
    .inner         (inner),
    .locked        (locked),
    .loss_of_lock  (loss_of_lock),
    .lock_lost     (),
    .search_done   (search_done),
    .search_failed (),
    .band_at_limit (band_at_limit),
    .hop_up        (),
    .hop_down      ()
  );

  assign status = {slew_bypass, precharge, inner, locked, loss_of_lock,
                   search_done, band_at_limit, band};

endmodule
