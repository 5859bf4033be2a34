module kimsett_oscillator_model
  import kimsett_model_pkg::*;
(
  input  logic            enable,
  input  logic            ref_clk,
  input  filter_segment_t filter,
  input  int              filter_id,
  input  real             band_position,
  input  int              band_id,
  input  real             temperature,
  output phase_segment_t  segment,
  output int              segment_id
);

  timeunit 1fs;
  timeprecision 1fs;

  phase_segment_t state;

  initial begin
    state.t0        = 0.0;
    state.phase     = 0.0;
    state.frequency = 1.0;
    state.gain      = 0.0;
    state.running   = 0.0;
    state.filter    = filter;
    segment         = state;
    segment_id      = 0;
  end

  // The phase is advanced under the segment that held until now, then
  // linearised again around the present vctrl, band and temperature.
  always @(filter_id or band_id or posedge ref_clk or enable) begin
    automatic real t = $realtime * 1e-15;
    if (loaded) begin
      state.phase  = enable ? phase_at(state, t) : 0.0;
      state.t0     = t;
      state.filter = filter_at(filter, t);
      if (enable) begin
        state.frequency = ring_frequency(band_position, state.filter.vctrl, temperature);
        state.gain      = ring_gain(band_position, state.filter.vctrl, temperature);
        state.running   = 1.0;
      end else begin
        state.running = 0.0;
      end
      segment = state;
      segment_id++;
    end
  end

endmodule
