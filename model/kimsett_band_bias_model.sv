module kimsett_band_bias_model
  import kimsett_model_pkg::*;
(
  input  logic [30:0] th,
  input  logic        slew_bypass,
  output real         position,
  output int          position_id
);

  timeunit 1fs;
  timeprecision 1fs;

  // a ramping unit is looked at this often
  localparam real UPDATE_STEP = 5e-9;

  real  start_level[UNITS];
  real  change_time[UNITS];
  logic target[UNITS];
  logic switched[UNITS];
  logic ramping;

  initial begin
    for (int u = 0; u < UNITS; u++) begin
      start_level[u] = 0.0;
      change_time[u] = 0.0;
      target[u]      = 1'b0;
      switched[u]    = 1'b1;
    end
    ramping     = 1'b0;
    position    = 0.0;
    position_id = 0;
  end

  function automatic real now();
    return $realtime * 1e-15;
  endfunction

  // A tracking hop follows the ramp measured in its own direction from the code change, delay
  // included. With slew_bypass high a unit switches at once.
  function automatic real level(int u, real t);
    if (switched[u])
      return real'(target[u]);
    return start_level[u] + (real'(target[u]) - start_level[u]) * hop_progress(t - change_time[u], target[u]);
  endfunction

  function automatic void publish();
    real t = now();
    real sum = 0.0;
    ramping = 1'b0;
    for (int u = 0; u < UNITS; u++) begin
      if (!switched[u] && hop_progress(t - change_time[u], target[u]) >= 1.0)
        switched[u] = 1'b1;
      ramping = ramping || !switched[u];
      sum = sum + level(u, t);
    end
    position = sum;
    position_id++;
  endfunction

  always @(th or slew_bypass) begin
    automatic real t = now();
    for (int u = 0; u < UNITS; u++) begin
      if (th[u] != target[u]) begin
        start_level[u] = level(u, t);
        change_time[u] = t;
        target[u]      = th[u];
        switched[u]    = slew_bypass;
      end else if (slew_bypass) begin
        switched[u] = 1'b1;
      end
    end
    publish();
  end

  always begin
    #(UPDATE_STEP * 1e15);
    if (ramping)
      publish();
  end

endmodule
