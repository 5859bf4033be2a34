module kimsett_filter_model
  import kimsett_model_pkg::*;
(
  input  real             current,
  input  real             kick,
  input  int              update_count,
  input  logic            precharge,
  output filter_segment_t segment,
  output int              segment_id
);

  timeunit 1fs;
  timeprecision 1fs;

  filter_segment_t state;

  initial begin
    state.t0      = 0.0;
    state.vctrl   = 0.0;
    state.vint    = 0.0;
    state.current = 0.0;
    segment       = state;
    segment_id    = 0;
  end

  // both state equations are solved in closed form between updates
  always @(update_count or precharge) begin
    automatic real t = $realtime * 1e-15;
    if (loaded) begin
      state = filter_at(state, t);
      state.vctrl = state.vctrl + kick / loop_c2;
      state.current = current;
      if (precharge) begin
        state.vctrl   = precharge_level;
        state.vint    = precharge_level;
        state.current = 0.0;
      end
      check_vctrl(state.vctrl, t);
      segment = state;
      segment_id++;
    end
  end

  // a start state from a testbench, with the pump's present current
  task automatic preset(real vctrl, real vint);
    automatic real t = $realtime * 1e-15;
    state.t0      = t;
    state.vctrl   = vctrl;
    state.vint    = vint;
    state.current = current;
    check_vctrl(vctrl, t);
    segment = state;
    segment_id++;
  endtask

endmodule
