module kimsett_logic_tb;

  import kimsett_model_pkg::*;

  timeunit 1fs;
  timeprecision 1fs;

  localparam real REFERENCE_HZ     = 400e6;
  localparam real REFERENCE_PERIOD = 1.0 / REFERENCE_HZ;
  localparam real PCLK_PERIOD      = 5e-9;
  localparam real RELEASE_TIME     = 20e-9;
  localparam real HOLD_TIME        = 1e-6;
  localparam int  LOCK_BOUND       = 4000;
  localparam int  MISSING_BOUND    = 48;
  localparam int  RETURN_BOUND     = 48;

  localparam logic [31:0] ENABLE  = 32'h1;
  localparam logic [31:0] TRACK   = 32'h2;
  localparam logic [31:0] RESTART = 32'h8;

  localparam int LOCKED  = 0;
  localparam int LOSS    = 1;
  localparam int DONE    = 2;
  localparam int FAILED  = 3;
  localparam int MISSING = 5;
  localparam int REFUSED = 6;

  `include "kimsett_model_harness.svh"

  // clocks; the reference can be stopped and then stays low
  bit     ref_running = 1'b1;
  longint ref_cycle = 0;
  longint pclk_cycle = 0;

  always #(REFERENCE_PERIOD * 0.5e15) if (ref_running || ref_clk) ref_clk = !ref_clk;
  always #(PCLK_PERIOD * 0.5e15) pclk = !pclk;

  always @(posedge ref_clk) ref_cycle++;
  always @(posedge pclk) pclk_cycle++;

  // checks
  int failures = 0;

  function automatic void check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("FAIL: %s (%0.3f us, band %0d)", what, now() * 1e6, band);
    end
  endfunction

  function automatic void apb_response(logic [7:0] address, logic error);
    check(!error, $sformatf("APB access to 0x%02h without an error", address));
  endfunction

  // target and windows
  real target;
  int  window_code = 0;

  function automatic real shift();
    return window_step * real'(window_code);
  endfunction

  function automatic real window_centre();
    return 0.5 * (window_low + window_high) + shift();
  endfunction

  function automatic real edge_frequency(int code, bit high);
    return ring_frequency(real'(code), (high ? window_high : window_low) + shift(), temperature);
  endfunction

  function automatic bit holds(int code, real frequency);
    return frequency >= edge_frequency(code, 1'b0) && frequency <= edge_frequency(code, 1'b1);
  endfunction

  function automatic string holding(real frequency);
    string text = "";
    for (int code = 0; code < BANDS; code++)
      if (holds(code, frequency))
        text = {text, $sformatf(" %0d", code)};
    return (text.len() == 0) ? " none" : text;
  endfunction

  // every band frequency is scaled by one factor, which moves the target across the bands
  function automatic void scale_bands(real factor);
    for (int code = 0; code < BANDS; code++) begin
      band_cold[code] = band_cold[code] * factor;
      band_hot[code]  = band_hot[code] * factor;
    end
  endfunction

  // lock is only ever declared on a band whose window holds the target
  bit ever_locked = 1'b0;

  always @(posedge locked) begin
    ever_locked = 1'b1;
    check(holds(band, target), $sformatf("lock declared on band %0d, target %0.4f GHz held by%s", band, target * 1e-9,
                                         holding(target)));
  end

  // start-up as software runs it
  task automatic release_resets();
    #(RELEASE_TIME * 1e15);
    ref_rst_n = 1'b1;
    presetn   = 1'b1;
  endtask

  task automatic wait_status(int bit_index, int bound, output logic [31:0] status, output bit seen);
    longint start = ref_cycle;
    seen = 1'b0;
    do begin
      apb_read(STATUS, status);
      seen = status[bit_index];
    end while (!seen && ref_cycle - start < bound);
  endtask

  task automatic lock_and_check(string what, output real lock_time);
    logic [31:0] status;
    logic [31:0] band_read;
    bit          seen;
    real         started = now();
    wait_status(LOCKED, LOCK_BOUND, status, seen);
    lock_time = now() - started;
    apb_read(BAND, band_read);
    check(seen, $sformatf("%s: locked within %0d reference cycles (status 0x%02h)", what, LOCK_BOUND, status[6:0]));
    check(status[DONE] && !status[FAILED], $sformatf("%s: search_done set and search_failed clear", what));
    check(holds(int'(band_read[12:8]), target), $sformatf("%s: band %0d read back, target %0.4f GHz held by%s", what,
                                                          band_read[12:8], target * 1e-9, holding(target)));
    $display("%s: band %0d, lock in %0.3f us", what, band_read[12:8], lock_time * 1e6);
  endtask

  // the old status stands until the restart has crossed into the reference domain
  task automatic restart_and_lock(string what, output real lock_time);
    logic [31:0] status;
    longint      start = pclk_cycle;
    apb_write(CTRL, ENABLE | RESTART);
    do apb_read(STATUS, status); while (status[DONE] && pclk_cycle - start < RETURN_BOUND);
    check(!status[DONE] && !status[LOCKED], $sformatf("%s: restart clears search_done and locked", what));
    lock_and_check(what, lock_time);

    // loss_of_lock from the lock left behind is cleared once
    apb_write(STATUS, 32'h1 << LOSS);
    apb_read(STATUS, status);
    check(status[LOCKED] && !status[LOSS], $sformatf("%s: locked, loss_of_lock cleared by a write of 1", what));
  endtask

  task automatic hold_and_check(string what);
    logic [31:0] status;
    #(HOLD_TIME * 1e15);
    apb_read(STATUS, status);
    check(status[LOCKED] && !status[LOSS] && !status[MISSING],
          $sformatf("%s: still locked %0.1f us later, no loss_of_lock (status 0x%02h)", what, HOLD_TIME * 1e6,
                    status[6:0]));
  endtask

  task automatic configure_and_lock(int ratio, output real lock_time);
    apb_write(DIVIDE, ratio);
    apb_write(WINDOW, 2'(window_code));
    apb_write(CTRL, ENABLE);
    lock_and_check("start", lock_time);
    apb_write(CTRL, ENABLE | TRACK);
  endtask

  // cases

  function automatic void place_target(real position, int ratio);
    target = ratio * REFERENCE_HZ;
    scale_bands(target / ring_frequency(position, window_centre(), temperature));
    $display("target %0.4f GHz held by%s", target * 1e-9, holding(target));
  endfunction

  task automatic sweep_case(real position, int ratio);
    real lock_time;
    place_target(position, ratio);
    release_resets();
    configure_and_lock(ratio, lock_time);
    hold_and_check("sweep");
    $display("lock_time_us = %0.4f", lock_time * 1e6);
  endtask

  // the decoded window codes, found as software finds them: a refused code sets
  // write_refused and leaves the register at the last accepted code
  task automatic decoded_codes(output int lowest, output int highest);
    logic [31:0] value;
    logic [31:0] status;
    int          kept = 0;
    lowest  = 2;
    highest = -3;
    for (int code = -2; code <= 1; code++) begin
      apb_write(WINDOW, 32'(2'(code)));
      apb_read(WINDOW, value);
      apb_read(STATUS, status);
      if (status[REFUSED]) begin
        check(value[1:0] == 2'(kept), $sformatf("window: code %0d refused, %0d kept", code, kept));
        apb_write(STATUS, 32'h1 << REFUSED);
        apb_read(STATUS, status);
        check(!status[REFUSED], "window: write_refused cleared by a write of 1");
      end else begin
        check(value[1:0] == 2'(code), $sformatf("window: code %0d accepted and read back", code));
        kept    = code;
        lowest  = (code < lowest) ? code : lowest;
        highest = (code > highest) ? code : highest;
      end
    end
    check(lowest <= 0 && highest >= 0, "window: code 0 is decoded");
    $display("decoded window codes %0d to %0d", lowest, highest);
  endtask

  task automatic window_case(real position, int ratio, bit highest);
    real lock_time;
    int  lowest_code;
    int  highest_code;
    release_resets();
    decoded_codes(lowest_code, highest_code);
    window_code = highest ? highest_code : lowest_code;
    place_target(position, ratio);
    configure_and_lock(ratio, lock_time);
    hold_and_check($sformatf("window %0d", window_code));
    $display("lock_time_us = %0.4f", lock_time * 1e6);
  endtask

  task automatic unreachable_case(bit above, real beyond, int ratio);
    logic [31:0] status;
    logic [31:0] band_read;
    bit          seen;
    real         reach;
    real         step;
    target = ratio * REFERENCE_HZ;
    if (above) begin
      reach = edge_frequency(UNITS, 1'b1);
      step = band_frequency(UNITS, temperature) / band_frequency(UNITS - 1, temperature);
      scale_bands(target / (reach * $pow(step, beyond)));
    end else begin
      reach = edge_frequency(0, 1'b0);
      step = band_frequency(1, temperature) / band_frequency(0, temperature);
      scale_bands(target * $pow(step, beyond) / reach);
    end
    $display("target %0.4f GHz held by%s", target * 1e-9, holding(target));
    release_resets();
    apb_write(DIVIDE, ratio);
    apb_write(CTRL, ENABLE);
    wait_status(DONE, LOCK_BOUND, status, seen);
    check(seen, $sformatf("unreachable: search ends within %0d reference cycles", LOCK_BOUND));
    #(HOLD_TIME * 1e15);
    apb_read(STATUS, status);
    apb_read(BAND, band_read);
    check(status[FAILED], "unreachable: search_failed set");
    check(!status[LOCKED] && !ever_locked, "unreachable: never locked");
    check(band_read[12:8] == (above ? 5'd31 : 5'd0),
          $sformatf("unreachable: band %0d read back, %0d expected", band_read[12:8], above ? 31 : 0));
    $display("search_failed = %0d", status[FAILED]);
    $display("ever_locked = %0d", ever_locked);
  endtask

  task automatic missing_case(real position, int ratio);
    logic [31:0] status;
    logic [31:0] expected;
    longint      stopped;
    longint      waited;
    bit          seen;
    real         lock_time;
    sweep_case(position, ratio);

    // stop the reference in lock
    @(negedge ref_clk);
    ref_running = 1'b0;
    stopped     = pclk_cycle;
    expected    = (32'h1 << LOSS) | (32'h1 << MISSING);
    do begin
      apb_read(STATUS, status);
      waited = pclk_cycle - stopped;
    end while ((status & 32'h2f) != expected && waited <= 4 * MISSING_BOUND);
    check((status & 32'h2f) == expected && waited <= MISSING_BOUND,
          $sformatf("missing reference: locked and search_done clear, loss_of_lock and ref_missing set within %0d pclk cycles (status 0x%02h after %0d)",
                    MISSING_BOUND, status[6:0], waited));
    $display("missing_pclk_cycles = %0d", waited);
    repeat (4 * MISSING_BOUND) @(posedge pclk);
    apb_read(STATUS, status);
    check((status & 32'h2f) == expected, $sformatf("missing reference: flags held (status 0x%02h)", status[6:0]));

    // the reference returns and software starts the search again
    ref_running = 1'b1;
    stopped     = pclk_cycle;
    do begin
      apb_read(STATUS, status);
      waited = pclk_cycle - stopped;
    end while (status[MISSING] && waited <= 4 * RETURN_BOUND);
    check(!status[MISSING] && waited <= RETURN_BOUND,
          $sformatf("returned reference: ref_missing clear within %0d pclk cycles", RETURN_BOUND));
    check(status[LOSS], "returned reference: loss_of_lock still set");
    restart_and_lock("restart", lock_time);
    apb_write(CTRL, ENABLE | TRACK);
    hold_and_check("restart");
  endtask

  task automatic divide_case();
    logic [31:0] status;
    logic [31:0] value;
    real         lock_time;
    int          refused[4] = '{5, 10, 0, 15};
    int          ratios[3] = '{9, 6, 7};
    target = 8 * REFERENCE_HZ;
    $display("target %0.4f GHz held by%s", target * 1e-9, holding(target));
    release_resets();
    configure_and_lock(8, lock_time);

    // ratios outside 6 to 9 are refused in lock, which holds
    foreach (refused[k]) begin
      apb_write(DIVIDE, refused[k]);
      apb_read(DIVIDE, value);
      apb_read(STATUS, status);
      check(value[3:0] == 4'd8, $sformatf("divide: ratio %0d refused, 8 kept (reads %0d)", refused[k], value[3:0]));
      check(status[REFUSED], $sformatf("divide: ratio %0d sets write_refused", refused[k]));
      apb_write(STATUS, 32'h1 << REFUSED);
    end
    hold_and_check("divide refused");

    // each new ratio is followed by a restart and a new lock
    foreach (ratios[k]) begin
      target = ratios[k] * REFERENCE_HZ;
      apb_write(DIVIDE, ratios[k]);
      apb_read(DIVIDE, value);
      apb_read(STATUS, status);
      check(value[3:0] == 4'(ratios[k]) && !status[REFUSED], $sformatf("divide: ratio %0d accepted", ratios[k]));
      restart_and_lock($sformatf("divide %0d", ratios[k]), lock_time);
      apb_write(CTRL, ENABLE | TRACK);
      hold_and_check($sformatf("divide %0d", ratios[k]));
    end
  endtask

  initial begin
    string path;
    string scenario;
    string extreme;
    automatic real position = 16.0;
    automatic real beyond = 0.25;
    automatic real start_temp = 25.0;
    automatic int  ratio = 8;
    automatic int  above = 1;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("case=%s", scenario))
      $fatal(1, "no +case= given");
    void'($value$plusargs("position=%f", position));
    void'($value$plusargs("beyond=%f", beyond));
    void'($value$plusargs("temp=%f", start_temp));
    void'($value$plusargs("divide=%d", ratio));
    if (scenario == "window" && !$value$plusargs("extreme=%s", extreme))
      $fatal(1, "no +extreme=lowest or +extreme=highest given");
    void'($value$plusargs("above=%d", above));
    load(path);
    temperature = start_temp;
    target = ratio * REFERENCE_HZ;

    case (scenario)
      "sweep":       sweep_case(position, ratio);
      "window":      window_case(position, ratio, extreme == "highest");
      "unreachable": unreachable_case(above != 0, beyond, ratio);
      "missing":     missing_case(position, ratio);
      "divide":      divide_case();
      default:       $fatal(1, "unknown case %s", scenario);
    endcase
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
