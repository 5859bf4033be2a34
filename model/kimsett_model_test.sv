module kimsett_model_test;

  import kimsett_model_pkg::*;

  timeunit 1fs;
  timeprecision 1fs;

  localparam real SETTLE = 10e-6;

  logic            ref_clk = 1'b0;
  logic            fb;
  logic            up;
  logic            dn;
  logic            precharge = 1'b1;
  logic [30:0]     th = 31'h0000ffff;
  real             temperature = 25.0;
  real             pump_current;
  real             pump_kick;
  int              pump_updates;
  filter_segment_t filter;
  int              filter_id;
  real             band_position;
  int              band_id;
  phase_segment_t  phase;
  int              phase_id;

  kimsett_pfd_model pfd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));

  kimsett_pump_model pump (
    .up(up), .dn(dn), .th(th), .filter(filter), .temperature(temperature),
    .current(pump_current), .kick(pump_kick), .update_count(pump_updates)
  );

  // a second pump on the same filter, driven by hand, for the trim states
  logic        trim_up = 1'b0;
  logic [30:0] trim_th = 31'h0000ffff;
  real         trim_current;
  real         trim_kick;
  int          trim_updates;

  kimsett_pump_model trimmed_pump (
    .up(trim_up), .dn(1'b0), .th(trim_th), .filter(filter), .temperature(temperature),
    .current(trim_current), .kick(trim_kick), .update_count(trim_updates)
  );

  kimsett_filter_model loop_filter (
    .current(pump_current), .kick(pump_kick), .update_count(pump_updates), .precharge(precharge),
    .segment(filter), .segment_id(filter_id)
  );

  kimsett_band_bias_model band_bias (
    .th(th), .slew_bypass(1'b1), .position(band_position), .position_id(band_id)
  );

  kimsett_oscillator_model ring (
    .enable(1'b1), .ref_clk(ref_clk), .filter(filter), .filter_id(filter_id), .band_position(band_position),
    .band_id(band_id), .temperature(temperature), .segment(phase), .segment_id(phase_id)
  );

  kimsett_divider_model divider (.enable(1'b1), .div_sel(2'd2), .phase(phase), .phase_id(phase_id), .fb(fb));

  // reference with a settable period and a one-off delay
  real period = 2.5e-9;
  real delay = 0.0;

  always begin
    automatic real extra = delay;
    delay = 0.0;
    #((period / 2 + extra) * 1e15);
    ref_clk = 1'b1;
    #(period / 2 * 1e15);
    ref_clk = 1'b0;
  end

  function automatic real now();
    return $realtime * 1e-15;
  endfunction

  // fb minus reference at each pair of edges
  real last_ref = -1.0;
  real last_fb = -1.0;
  bit  ref_paired = 1'b1;
  bit  fb_paired = 1'b1;
  real phase_error = 0.0;
  int  pairs = 0;

  always @(posedge ref_clk) begin
    if (!fb_paired && now() - last_fb < period / 2) begin
      phase_error = last_fb - now();
      pairs++;
      fb_paired  = 1'b1;
      ref_paired = 1'b1;
    end else begin
      ref_paired = 1'b0;
    end
    last_ref = now();
  end

  always @(posedge fb) begin
    if (!ref_paired && now() - last_ref < period / 2) begin
      phase_error = now() - last_ref;
      pairs++;
      ref_paired = 1'b1;
      fb_paired  = 1'b1;
    end else begin
      fb_paired = 1'b0;
    end
    last_fb = now();
  end

  `include "kimsett_check.svh"

  // mean error over the next cycles
  task automatic mean_error(int cycles, output real mean);
    real sum = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #(0.6 * period * 1e15);
      sum = sum + phase_error;
    end
    mean = sum / cycles;
  endtask

  // the settled offset balances the leakage charge against the pump's
  function automatic real settled_error();
    return pump_offset - leakage(temperature) * period / pump_up_current(precharge_level, trim_state($countones(th)));
  endfunction

  initial begin
    string path;
    real   mean;
    int    count_before;
    real   lowest;
    filter_segment_t state;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=FILE given");
    load(path);

    // each band's own shape: the round file's rise over 0.7 V is 0.24, 0.2 and 0.16 in bands 0,
    // 16 and 31, and log S is linear in band between them
    check("ring gain of band 0, GHz/V", ring_gain(0.0, 0.35, 25.0) * 1e-9, band_cold[0] * 0.24 / 0.7 * 1e-9, 2e-3);
    check("ring gain of band 8, GHz/V", ring_gain(8.0, 0.35, 25.0) * 1e-9, band_cold[8] * 0.22 / 0.7 * 1e-9, 2e-3);
    check("ring gain of band 24, GHz/V", ring_gain(24.0, 0.35, 25.0) * 1e-9,
          band_cold[24] * (0.2 - 0.04 * 8.0 / 15.0) / 0.7 * 1e-9, 2e-3);
    check("ring gain of band 31, GHz/V", ring_gain(31.0, 0.35, 25.0) * 1e-9, band_cold[31] * 0.16 / 0.7 * 1e-9,
          2e-3);
    check("band 31 at 0.45 V against 0.25 V", ring_frequency(31.0, 0.45, 25.0) / ring_frequency(31.0, 0.25, 25.0),
          (1.0 + 0.016 / 0.7) / (1.0 - 0.016 / 0.7), 1e-6);

    // trim states: the round file's pump gives 25 % more from band 20 on
    check("trim state of band 19", trim_state(19), 0.0, 1e-9);
    check("trim state of band 20", trim_state(20), 1.0, 1e-9);
    #(5e-9 * 1e15);
    trim_up = 1'b1;
    #(1e-9 * 1e15);
    check("pump up current in band 16, uA", (trim_current - leakage(temperature)) * 1e6, 50.0, 1e-3);
    trim_up = 1'b0;
    trim_th = 31'h00ffffff;
    #(1e-9 * 1e15);
    trim_up = 1'b1;
    #(1e-9 * 1e15);
    check("pump up current in band 24, uA", (trim_current - leakage(temperature)) * 1e6, 62.5, 1e-3);
    trim_up = 1'b0;

    #(12e-9 * 1e15);
    precharge = 1'b0;

    // lock from the precharged state
    #(SETTLE * 1e15);
    mean_error(64, mean);
    check("settled phase error, ps", mean * 1e12, settled_error() * 1e12, 0.05);
    state = filter_at(filter, now());
    check("settled vint at 3.2 GHz, V", state.vint, precharge_level, 1e-3);

    // phase step: the reference comes 100 ps late once
    delay = 100e-12;
    lowest = 0.0;
    repeat (4) begin
      count_before = pairs;
      wait (pairs == count_before + 1);
      lowest = (phase_error < lowest) ? phase_error : lowest;
    end
    check("error on the phase step, ps", lowest * 1e12, settled_error() * 1e12 - 100.0, 1.0);
    #(SETTLE * 1e15);
    mean_error(64, mean);
    check("error after the phase step, ps", mean * 1e12, settled_error() * 1e12, 0.05);

    // frequency step of +0.5 %, which the shape meets 17.5 mV above the window centre
    period = 2.5e-9 / 1.005;
    #(SETTLE * 1e15);
    mean_error(64, mean);
    check("error after the frequency step, ps", mean * 1e12, settled_error() * 1e12, 0.05);
    state = filter_at(filter, now());
    check("vint after the frequency step, V", state.vint, precharge_level + 0.0175, 1e-3);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
