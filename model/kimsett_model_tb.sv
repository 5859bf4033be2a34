module kimsett_model_tb;

  import kimsett_model_pkg::*;

  timeunit 1fs;
  timeprecision 1fs;

  localparam real REFERENCE_PERIOD = 2.5e-9;
  localparam real PCLK_PERIOD      = 5e-9;
  localparam real RELEASE_TIME     = 20e-9;
  localparam real LOCK_TIMEOUT     = 40e-6;
  localparam real TEMP_STEP_TIME   = 10e-9;

  `include "kimsett_model_harness.svh"

  // clocks
  // The step scenario stops the free-running reference and drives each edge itself.
  bit reference_free = 1'b1;

  always #(REFERENCE_PERIOD * 0.5e15)
    if (reference_free)
      ref_clk = !ref_clk;

  always #(PCLK_PERIOD * 0.5e15) pclk = !pclk;

  // every register the testbench touches is mapped, so an error response is a fault
  function automatic void apb_response(logic [7:0] address, logic error);
    if (error)
      $fatal(1, "APB error response from 0x%02h", address);
  endfunction

  // phase error at the phase detector, fb minus reference
  real last_ref = -1.0;
  real last_fb = -1.0;
  bit  ref_paired = 1'b1;
  bit  fb_paired = 1'b1;
  real phase_error = 0.0;
  bit  judging = 1'b0;
  real peak_error = 0.0;
  real error_sum = 0.0;
  int  judged_count = 0;

  function automatic void record(real error);
    phase_error = error;
    if (judging) begin
      if ((error > 0 ? error : -error) > peak_error)
        peak_error = (error > 0) ? error : -error;
      error_sum = error_sum + error;
      judged_count++;
    end
  endfunction

  always @(posedge ref_clk) begin
    if (!fb_paired && now() - last_fb < REFERENCE_PERIOD / 2) begin
      record(last_fb - now());
      fb_paired  = 1'b1;
      ref_paired = 1'b1;
    end else begin
      ref_paired = 1'b0;
    end
    last_ref = now();
  end

  always @(posedge fb) begin
    if (!ref_paired && now() - last_ref < REFERENCE_PERIOD / 2) begin
      record(now() - last_ref);
      ref_paired = 1'b1;
      fb_paired  = 1'b1;
    end else begin
      fb_paired = 1'b0;
    end
    last_fb = now();
  end

  // loss-of-lock and band changes while judged
  int lol_count = 0;
  int hop_count = 0;

  always @(posedge loss_of_lock)
    if (judging)
      lol_count++;

  always @(band)
    if (judging)
      hop_count++;

  // trace
  int trace_file = 0;
  int trace_every = 1;
  int cycle = 0;

  always @(posedge ref_clk) begin
    cycle++;
    if (trace_file != 0 && cycle % trace_every == 0) begin
      automatic filter_segment_t state = filter_at(filter, now());
      $fdisplay(trace_file, "%.6f %.6f %.6f %.5f %.3f %.3f %0d %0d %0d", now() * 1e6, state.vctrl, state.vint,
                band_position, temperature, phase_error * 1e12, locked, loss_of_lock, band);
    end
  end

  // step response from a start in lock
  bit printing_edges = 1'b0;

  always @(posedge fb)
    if (printing_edges)
      $display("fb_edge %.4f", now() * 1e12);

  function automatic real step_edge_time(real first_fb, real offset, string kind, int step_edge, int k,
                                         real phase_step, real frequency_ratio);
    real start = first_fb - offset;
    if (k < step_edge)
      return start + k * REFERENCE_PERIOD;
    if (kind == "phase")
      return start + k * REFERENCE_PERIOD - phase_step;
    return start + (step_edge - 1) * REFERENCE_PERIOD + (k - step_edge + 1) * REFERENCE_PERIOD / frequency_ratio;
  endfunction

  task automatic step_response(int ratio, int forced_band, real vctrl, real vint, real offset, string kind,
                               int step_edge, int cycles, real phase_step, real frequency_ratio);
    real first_fb;
    if (!step_set)
      $fatal(1, "the step scenario needs a step parameter set");
    if (kind != "phase" && kind != "frequency")
      $fatal(1, "unknown step %s", kind);
    if (step_edge < 1 || cycles <= step_edge)
      $fatal(1, "the step edge %0d must have cycles before it and after it in %0d", step_edge, cycles);
    temperature = step_temp;

    // band forced with the ring off
    #(RELEASE_TIME * 1e15);
    ref_rst_n = 1'b1;
    presetn   = 1'b1;
    apb_write(DIVIDE, ratio);
    apb_write(BAND, forced_band);
    apb_write(CTRL, 32'b100);
    while (band != 5'(forced_band)) begin
      @(posedge ref_clk);
      if (now() > LOCK_TIMEOUT)
        $fatal(1, "band %0d was not forced within %0.1f us", forced_band, LOCK_TIMEOUT * 1e6);
    end

    // Until now the phase detector has seen reference edges and no fb edge, so the pump has held
    // vctrl near the rail. The reference stops low and the loop is given its start state.
    @(negedge ref_clk);
    reference_free = 1'b0;
    dut.pfd.clear();
    #(1e-12 * 1e15);
    dut.loop_filter.preset(vctrl, vint);

    // enable starts the ring at zero phase, and the state is given again at that instant
    fork
      apb_write(CTRL, 32'b101);
    join_none
    @(posedge dut.enable);
    dut.loop_filter.preset(vctrl, vint);
    #(1e-12 * 1e15);
    first_fb = phase_crossing(dut.phase, dut.divider.boundary) + divider_delay;
    $display("step_first_fb_ns = %.6f", first_fb * 1e9);

    // reference edges, each placed from the first fb edge
    printing_edges = 1'b1;
    for (int k = 0; k < cycles; k++) begin
      automatic real at = step_edge_time(first_fb, offset, kind, step_edge, k, phase_step, frequency_ratio);
      if (at <= now())
        $fatal(1, "reference edge %0d falls at %0.4f ns, before the model's %0.4f ns", k, at * 1e9, now() * 1e9);
      #((at - now()) * 1e15);
      ref_clk = 1'b1;
      $display("reference_edge %.4f", now() * 1e12);
      #(REFERENCE_PERIOD * 0.5e15);
      ref_clk = 1'b0;
    end
    #(REFERENCE_PERIOD * 0.5e15);
    printing_edges = 1'b0;
  endtask

  // start-up: reset release, divide ratio, enable, then poll STATUS
  task automatic start(int ratio, bit track, output real lock_time);
    logic [31:0] status;
    #(RELEASE_TIME * 1e15);
    ref_rst_n = 1'b1;
    presetn   = 1'b1;
    apb_write(DIVIDE, ratio);
    apb_write(CTRL, {30'b0, track, 1'b1});
    lock_time = -1.0;
    fork
      begin
        @(posedge locked);
        lock_time = now() - RELEASE_TIME;
      end
      begin
        do apb_read(STATUS, status); while (!status[0] && now() < LOCK_TIMEOUT);
      end
    join
    if (lock_time < 0) begin
      $display("model_locked = 0");
      $display("search_done = %0d", search_done);
      $display("search_failed = %0d", search_failed);
      $fatal(1, "no lock within %0.1f us of reset release (band %0d)", LOCK_TIMEOUT * 1e6, band);
    end
  endtask

  initial begin
    string path;
    string scenario;
    string trace;
    automatic int    ratio = 8;
    automatic real   start_temp = 25.0;
    automatic real   ramp_time = 200e-6;
    automatic real   ramp_from = -40.0;
    automatic real   ramp_to = 105.0;
    real   lock_time;
    logic [31:0] status;
    logic [31:0] hops;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "no +scenario=lock, ramp or step given");
    void'($value$plusargs("divide=%d", ratio));
    void'($value$plusargs("temp=%f", start_temp));
    void'($value$plusargs("every=%d", trace_every));
    void'($value$plusargs("ramp_from=%f", ramp_from));
    void'($value$plusargs("ramp_to=%f", ramp_to));
    load(path);
    if ($value$plusargs("trace=%s", trace)) begin
      trace_file = $fopen(trace, "w");
      if (trace_file == 0)
        $fatal(1, "cannot write the trace %s", trace);
      $fdisplay(trace_file, "# time_us vctrl_v vint_v band_position temperature_c phase_error_ps locked loss_of_lock band");
    end

    if (scenario == "lock") begin
      temperature = start_temp;
      start(ratio, 1'b0, lock_time);
      $display("lock_time_us = %.4f", lock_time * 1e6);
      $display("lock_band = %0d", band);

      // settled error over the 2 us after lock
      judging = 1'b1;
      #(2e-6 * 1e15);
      judging = 1'b0;
      $display("locked_after_2us = %0d", locked);
      $display("settled_mean_error_ps = %.3f", error_sum / judged_count * 1e12);
      $display("settled_peak_error_ps = %.3f", peak_error * 1e12);
    end else if (scenario == "ramp") begin
      real ramp_start;
      if (ramp_from == ramp_to)
        $fatal(1, "the ramp runs from %g to %g C, not across a range", ramp_from, ramp_to);
      temperature = ramp_from;
      start(ratio, 1'b1, lock_time);
      $display("ramp_lock_time_us = %.4f", lock_time * 1e6);
      $display("ramp_start_band = %0d", band);
      #(2e-6 * 1e15);
      apb_write(HOPS, 0);
      judging = 1'b1;
      ramp_start = now();
      while (now() - ramp_start < ramp_time) begin
        #(TEMP_STEP_TIME * 1e15);
        temperature = ramp_from + (ramp_to - ramp_from) * (now() - ramp_start) / ramp_time;
        if ((temperature - ramp_to) * (ramp_to - ramp_from) > 0)
          temperature = ramp_to;
      end
      temperature = ramp_to;
      // the last hop is followed to its end
      #(20e-6 * 1e15);
      judging = 1'b0;
      apb_read(STATUS, status);
      apb_read(HOPS, hops);
      $display("ramp_peak_error_ps = %.3f", peak_error * 1e12);
      $display("ramp_lol_count = %0d", lol_count + ((lol_count == 0 && status[1]) ? 1 : 0));
      $display("ramp_band_changes = %0d", hop_count);
      $display("ramp_hops_up = %0d", hops[15:0]);
      $display("ramp_hops_down = %0d", hops[31:16]);
      $display("ramp_end_band = %0d", band);
      $display("ramp_locked_at_end = %0d", locked);
    end else if (scenario == "step") begin
      string kind;
      int    forced_band;
      int    step_edge;
      int    cycles;
      real   vctrl;
      real   vint;
      real   offset_ps;
      real   phase_step_ps = 50.0;
      real   frequency_ratio = 1.0025;
      if (!$value$plusargs("step=%s", kind) || !$value$plusargs("band=%d", forced_band)
          || !$value$plusargs("vctrl=%f", vctrl) || !$value$plusargs("vint=%f", vint)
          || !$value$plusargs("offset_ps=%f", offset_ps) || !$value$plusargs("edge=%d", step_edge)
          || !$value$plusargs("cycles=%d", cycles))
        $fatal(1, "the step scenario needs +step, +band, +vctrl, +vint, +offset_ps, +edge and +cycles");
      void'($value$plusargs("phase_step_ps=%f", phase_step_ps));
      void'($value$plusargs("frequency_ratio=%f", frequency_ratio));
      step_response(ratio, forced_band, vctrl, vint, offset_ps * 1e-12, kind, step_edge, cycles,
                    phase_step_ps * 1e-12, frequency_ratio);
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
