module kimsett_pump_model
  import kimsett_model_pkg::*;
(
  input  logic            up,
  input  logic            dn,
  input  logic [30:0]     th,
  input  filter_segment_t filter,
  input  real             temperature,
  output real             current,
  output real             kick,
  output int              update_count
);

  timeunit 1fs;
  timeprecision 1fs;

  // vctrl moves at most this much before the pump current is looked up again
  localparam real VCTRL_STEP = 10e-3;
  localparam real MIN_TICK   = 10e-12;

  int  pulse_count = 0;
  real pulse_start;
  real branch;

  initial begin
    current      = 0.0;
    kick         = 0.0;
    update_count = 0;
  end

  function automatic real now();
    return $realtime * 1e-15;
  endfunction

  function automatic real vctrl_now();
    filter_segment_t state = filter_at(filter, now());
    return state.vctrl;
  endfunction

  // the trim bits switch with the code, not with the unit ramps
  function automatic int state_now();
    return trim_state($countones(th));
  endfunction

  // up adds charge to vctrl, dn removes it
  function automatic real branch_current(logic up_on, logic dn_on);
    real vctrl = vctrl_now();
    if (up_on && !dn_on)
      return pump_up_current(vctrl, state_now());
    if (dn_on && !up_on)
      return -pump_down_current(vctrl, state_now());
    return 0.0;
  endfunction

  function automatic void publish(real charge);
    current = branch + leakage(temperature);
    kick    = charge;
    update_count++;
  endfunction

  task automatic refresh(int pulse);
    forever begin
      real tick = VCTRL_STEP * loop_c2 / ((branch > 0) ? branch : -branch);
      #(((tick > MIN_TICK) ? tick : MIN_TICK) * 1e15);
      if (pulse != pulse_count)
        return;
      branch = branch_current(up, dn);
      publish(0.0);
    end
  endtask

  always @(posedge up or posedge dn) begin
    pulse_count++;
    pulse_start = now();
    branch      = branch_current(up, dn);
    publish(0.0);
    fork
      refresh(pulse_count);
    join_none
  end

  // charge per cycle
  // The pulse has delivered its branch current for its width. The kick adds the
  // difference to the measured charge, which is offset and has a dead zone.
  always @(negedge up or negedge dn) begin
    if (!up && !dn) begin
      automatic real width   = now() - pulse_start;
      automatic real phase   = (branch >= 0.0) ? width : -width;
      automatic real error   = phase - pump_offset;
      automatic real vctrl   = vctrl_now();
      automatic int  state   = state_now();
      real counted;
      real wanted;
      pulse_count++;
      if (error > dead_zone)
        wanted = pump_up_current(vctrl, state) * (error - dead_zone);
      else if (error < -dead_zone)
        wanted = pump_down_current(vctrl, state) * (error + dead_zone);
      else
        wanted = 0.0;
      counted = (phase >= 0.0) ? pump_up_current(vctrl, state) * phase : pump_down_current(vctrl, state) * phase;
      branch = 0.0;
      publish(wanted - counted);
    end
  end

endmodule
