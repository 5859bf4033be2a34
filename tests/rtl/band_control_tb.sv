`timescale 1ps/1ps

module band_control_tb;

  localparam int REF_PERIOD = 2500;
  localparam int SETTLE     = 160;
  localparam int WINDOW     = 64;
  localparam int HOLDOFF    = 5400;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        fb;
  logic        comp_hi;
  logic        comp_lo;
  logic        track_enable;
  logic        start_closing;
  logic [4:0]  preset_band;
  logic [30:0] th;
  logic [4:0]  band;
  logic        slew_bypass;
  logic        precharge;
  logic        inner;
  logic        locked;
  logic        loss_of_lock;
  logic        search_done;
  logic        band_at_limit;

  // the bench drives the d_cosim wrapper, so the pin order is checked too
  logic [11:0] status;

  kimsett_ctrl_cosim dut (
    .pins   ({ref_clk, fb, comp_hi, comp_lo, rst_n, track_enable, start_closing, preset_band}),
    .th     (th),
    .status (status)
  );

  assign {slew_bypass, precharge, inner, locked, loss_of_lock, search_done,
          band_at_limit, band} = status;

  wire [42:0] outputs = {th, band, slew_bypass, precharge, inner, locked,
                         loss_of_lock, search_done, band_at_limit};

  // bookkeeping
  int passed;
  int failed;
  int cycle;
  int release_cycle;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s (cycle %0d after reset, band %0d)", what,
               cycle - release_cycle, band);
    end
  endtask

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always @(posedge ref_clk) cycle++;

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #100;
  endtask

  function automatic int since_reset();
    return cycle - release_cycle;
  endfunction

  // feedback clock around the rising reference edges
  bit     fb_run;
  int     fb_period;
  int     fb_jitter;
  longint fb_nominal;
  integer seed = 20261221;

  task automatic start_fb(input int offset);
    @(posedge ref_clk);
    fb_period  = REF_PERIOD;
    fb_nominal = longint'($time) + REF_PERIOD + offset;
    fb_run     = 1'b1;
  endtask

  initial begin
    fb = 1'bx;
    forever begin
      longint edge_time;
      int     jitter;
      wait (fb_run);
      jitter    = (fb_jitter != 0) ? $random(seed) % (fb_jitter + 1) : 0;
      edge_time = fb_nominal + jitter;
      if (edge_time > $time)
        #(edge_time - $time);
      if (fb_run) fb = 1'b1;
      #(fb_period / 2);
      fb = 1'b0;
      fb_nominal += fb_period;
    end
  end

  // window comparator stand-in that resolves after the sampling edge
  bit plant;
  int target;

  always @(posedge ref_clk) begin
    #300;
    if (plant) begin
      comp_hi = (band < target);
      comp_lo = (band > target);
    end
  end

  task automatic set_comparators(input logic hi, input logic lo);
    plant   = 1'b0;
    comp_hi = hi;
    comp_lo = lo;
  endtask

  // band change record
  int change_cycle [0:63];
  int changes;

  always @(band)
    if (!$isunknown(band) && changes < 64) begin
      change_cycle[changes] = cycle;
      changes++;
    end

  // checks that hold over the whole run
  bit monitor;
  int unknown_seen;
  int search_pins_seen;

  always @(negedge ref_clk)
    if (monitor) begin
      if ($isunknown(outputs))
        unknown_seen++;
      if (precharge || inner)
        search_pins_seen++;
    end

  task automatic restart(input logic [4:0] preset, input bit closing, input bit track);
    @(negedge ref_clk);
    preset_band   = preset;
    rst_n         = 1'b0;
    fb_run        = 1'b0;
    fb_jitter     = 0;
    start_closing = closing;
    track_enable  = track;
    repeat (4) @(negedge ref_clk);
    rst_n         = 1'b1;
    release_cycle = cycle;
    changes       = 0;
  endtask

  task automatic expect_reset_values(input string when);
    check(!$isunknown(outputs), {when, ": every output known"});
    check(band == preset_band && thermometer_ok(), {when, ": preset band"});
    check(slew_bypass && !precharge && !inner, {when, ": bypass set, precharge and inner clear"});
    check(!locked && !loss_of_lock && !search_done && !band_at_limit, {when, ": status clear"});
  endtask

  function automatic bit thermometer_ok();
    for (int i = 0; i < 31; i++)
      if (th[i] != (band > i))
        return 1'b0;
    return 1'b1;
  endfunction

  // closing stage
  task automatic test_closing_up();
    restart(5'd14, 1'b1, 1'b0);
    target = 15;
    plant  = 1'b1;
    wait_cycles(100);
    check(band == 14 && thermometer_ok(), "closing up: preset band loaded");
    check(slew_bypass && !search_done, "closing up: bypass held while searching");
    wait_cycles(SETTLE - 100 + 20);
    check(band == 15 && thermometer_ok(), "closing up: one step up after the settling wait");
    check(change_cycle[0] - release_cycle == SETTLE + 2, "closing up: step lands at cycle 162");
    wait_cycles(SETTLE - 40);
    check(!search_done, "closing up: not done before the second wait ends");
    wait_cycles(40);
    check(search_done && !slew_bypass, "closing up: done, ramp enabled");
    check(band == 15 && changes == 1, "closing up: exactly one step");
  endtask

  task automatic test_closing_down();
    restart(5'd14, 1'b1, 1'b0);
    target = 13;
    plant  = 1'b1;
    wait_cycles(2 * SETTLE + 20);
    check(band == 13 && thermometer_ok(), "closing down: one step down");
    check(search_done, "closing down: done");
  endtask

  task automatic test_closing_two_steps();
    restart(5'd10, 1'b1, 1'b0);
    target = 15;
    plant  = 1'b1;
    wait_cycles(3 * SETTLE + 20);
    check(band == 12, "two-step limit: band stops two codes up");
    check(search_done, "two-step limit: done after the third wait");
    wait_cycles(4 * SETTLE);
    check(band == 12 && changes == 2, "two-step limit: no third step");
  endtask

  task automatic test_closing_no_start();
    restart(5'd20, 1'b0, 1'b0);
    target = 25;
    plant  = 1'b1;
    wait_cycles(3 * SETTLE);
    check(band == 20 && !search_done && slew_bypass, "no start: search idles at the preset band");
  endtask

  // tracking
  task automatic test_tracking();
    int first;

    restart(5'd14, 1'b1, 1'b1);
    target = 14;
    plant  = 1'b1;
    wait_cycles(SETTLE + 10);
    check(search_done && band == 14, "tracking: done without a step");

    set_comparators(1'b1, 1'b0);
    wait_cycles(15);
    set_comparators(1'b0, 1'b0);
    wait_cycles(40);
    check(band == 14, "tracking: 15 cycles above does not hop");

    set_comparators(1'b1, 1'b1);
    wait_cycles(40);
    check(band == 14, "tracking: both comparators high does not hop");

    changes = 0;
    set_comparators(1'b1, 1'b0);
    wait_cycles(30);
    check(band == 15 && thermometer_ok(), "tracking: 16 cycles above hops up");
    check(!slew_bypass, "tracking: hop made with the ramp active");
    first = change_cycle[0];

    wait_cycles(HOLDOFF - 60);
    check(band == 15, "tracking: second hop held off");
    wait_cycles(60);
    check(band == 16, "tracking: second hop after the hold-off");
    check(changes == 2 && change_cycle[1] - first == HOLDOFF,
          "tracking: hops exactly HOLDOFF_CYCLES apart");

    set_comparators(1'b0, 1'b1);
    wait_cycles(HOLDOFF - 60);
    check(band == 16, "tracking: hop down held off");
    wait_cycles(60);
    check(band == 15, "tracking: hop down after the hold-off");

    track_enable = 1'b0;
    wait_cycles(HOLDOFF + 100);
    check(band == 15, "tracking: no hop with tracking disabled");
  endtask

  task automatic test_limits();
    restart(5'd31, 1'b1, 1'b1);
    set_comparators(1'b1, 1'b0);
    wait_cycles(SETTLE + 10);
    check(search_done && band == 31, "limit: closing stage cannot step above 31");
    check(band_at_limit, "limit: band_at_limit at code 31");
    wait_cycles(HOLDOFF + 100);
    check(band == 31 && band_at_limit, "limit: no hop above 31");
    set_comparators(1'b0, 1'b0);
    wait_cycles(5);
    check(!band_at_limit, "limit: flag clears with vint inside");

    restart(5'd0, 1'b1, 1'b1);
    set_comparators(1'b0, 1'b1);
    wait_cycles(SETTLE + 100);
    check(search_done && band == 0 && band_at_limit, "limit: no step or hop below 0");
  endtask

  // lock detector
  bit gross_seen;
  int inexact_windows;

  always @(posedge ref_clk)
    if (dut.core.lock.window_end && dut.core.lock.primed && dut.core.lock.locked) begin
      if (dut.core.lock.gross)
        gross_seen = 1'b1;
      if (!dut.core.lock.exact)
        inexact_windows++;
    end

  task automatic lock_at(input logic [4:0] preset, input int offset, input int jitter,
                         output int lock_cycle);
    restart(preset, 1'b1, 1'b1);
    target = preset;
    plant  = 1'b1;
    wait_cycles(2);
    start_fb(offset);
    fb_jitter = jitter;
    lock_cycle = -1;
    for (int i = 0; i < SETTLE + 6 * WINDOW; i++) begin
      wait_cycles(1);
      if (locked && lock_cycle < 0)
        lock_cycle = since_reset();
    end
  endtask

  task automatic test_lock();
    int lock_cycle;

    lock_at(5'd14, 0, 0, lock_cycle);
    check(lock_cycle > SETTLE + 2 * WINDOW && lock_cycle <= SETTLE + 2 * WINDOW + 8,
          "lock: declared after two exact windows");
    wait_cycles(40 * WINDOW);
    check(locked && !loss_of_lock, "lock: held for 40 windows with coincident edges");

    plant = 1'b0;
    wait_cycles(1);
    restart(5'd14, 1'b1, 1'b0);
    set_comparators(1'b1, 1'b0);
    wait_cycles(2);
    start_fb(0);
    wait_cycles(SETTLE + 8 * WINDOW);
    check(!locked && !loss_of_lock, "lock: not declared with vint outside the window");
  endtask

  task automatic test_lock_jitter();
    int lock_cycle;

    lock_at(5'd14, 0, 15, lock_cycle);
    check(lock_cycle > SETTLE + 2 * WINDOW && lock_cycle <= SETTLE + 2 * WINDOW + 8,
          "jitter: lock declared after two windows with edges within 15 ps");
    inexact_windows = 0;
    wait_cycles(100 * WINDOW);
    check(locked && !loss_of_lock, "jitter: no loss of lock over 100 windows");
    check(inexact_windows == 0, "jitter: every window in lock counts exactly 64");

    lock_at(5'd14, -15, 0, lock_cycle);
    wait_cycles(20 * WINDOW);
    check(locked && !loss_of_lock, "jitter: lock held with fb 15 ps early");
  endtask

  task automatic test_slow_fb();
    int lock_cycle;
    int loss_cycle;

    lock_at(5'd14, 0, 0, lock_cycle);
    check(locked, "slow fb: locked before the error");
    gross_seen = 1'b0;
    fb_period  = REF_PERIOD + REF_PERIOD / 100;
    loss_cycle = -1;
    for (int i = 0; i < 12 * WINDOW; i++) begin
      wait_cycles(1);
      if (loss_of_lock && loss_cycle < 0)
        loss_cycle = since_reset();
    end
    check(loss_cycle > 0 && !locked, "slow fb: 1 % error raises loss_of_lock");
    check(!gross_seen, "slow fb: no single window was off by two");

    fb_period = REF_PERIOD;
    wait_cycles(10 * WINDOW);
    check(loss_of_lock, "slow fb: loss_of_lock is sticky");
  endtask

  task automatic test_loss_other();
    int lock_cycle;

    lock_at(5'd31, 0, 0, lock_cycle);
    check(locked, "limit loss: locked at code 31");
    set_comparators(1'b1, 1'b0);
    wait_cycles(30);
    check(loss_of_lock && !locked && band == 31, "limit loss: vint above the window at code 31");

    lock_at(5'd14, 0, 0, lock_cycle);
    check(locked, "dead fb: locked first");
    fb_run = 1'b0;
    wait_cycles(3 * WINDOW);
    check(loss_of_lock && !locked, "dead fb: missing feedback raises loss_of_lock");
  endtask

  // a hop into an end band leaves vint outside while the band's current slews in
  task automatic test_hop_into_limit();
    int lock_cycle;

    lock_at(5'd1, 0, 0, lock_cycle);
    check(locked, "hop into limit: locked at code 1");
    set_comparators(1'b0, 1'b1);
    wait_cycles(30);
    check(band == 0, "hop into limit: hop down to code 0");
    wait_cycles(HOLDOFF - 200);
    check(locked && !loss_of_lock && !band_at_limit, "hop into limit: no loss of lock within the hold-off");
    wait_cycles(300);
    check(loss_of_lock && !locked && band == 0, "hop into limit: vint still below after the hold-off");
  endtask

  // reset
  task automatic test_reset();
    int lock_cycle;

    lock_at(5'd14, 0, 0, lock_cycle);
    check(locked, "reset: locked before the reset");
    #700;
    rst_n = 1'b0;
    #10;
    expect_reset_values("asynchronous reset between edges");
    rst_n = 1'b1;
  endtask

  initial begin
    passed        = 0;
    failed        = 0;
    cycle         = 0;
    release_cycle = 0;
    changes       = 0;
    monitor       = 1'b0;
    plant         = 1'b0;
    fb_run        = 1'b0;
    fb_jitter     = 0;
    fb_period     = REF_PERIOD;
    comp_hi       = 1'bx;
    comp_lo       = 1'bx;
    track_enable  = 1'bx;
    start_closing = 1'bx;
    // the preset is a static strap, so it is known from power-up
    preset_band   = 5'd9;

    #100;
    rst_n = 1'b0;
    #100;
    expect_reset_values("reset before any clock");
    wait_cycles(3);
    expect_reset_values("reset with unknown inputs and a running clock");
    monitor = 1'b1;

    test_closing_up();
    test_closing_down();
    test_closing_two_steps();
    test_closing_no_start();
    test_tracking();
    test_limits();
    test_lock();
    test_lock_jitter();
    test_slow_fb();
    test_loss_other();
    test_hop_into_limit();
    test_reset();

    check(unknown_seen == 0, "no unknown output after the first reset");
    check(search_pins_seen == 0, "precharge and inner stay low in the closing stage");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
