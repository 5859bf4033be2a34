`timescale 1ps/1ps

module kimsett_ctrl_tb;

  localparam int REF_PERIOD    = 2500;
  localparam int PCLK_PERIOD   = 5000;
  localparam int HOLDOFF       = 400;
  localparam int STARTUP       = 100;
  localparam int TRIAL         = 96;
  localparam int PRECHARGE     = 8;
  localparam int SETTLE        = 160;
  localparam int WINDOW        = 64;
  localparam int LAG           = 80;
  localparam int MISSING_BOUND = 40;
  localparam int CROSSING      = 8 + 6 * PCLK_PERIOD / REF_PERIOD;

  localparam logic [7:0] CTRL_ADDR   = 8'h00;
  localparam logic [7:0] DIVIDE_ADDR = 8'h04;
  localparam logic [7:0] BAND_ADDR   = 8'h08;
  localparam logic [7:0] WINDOW_ADDR = 8'h0C;
  localparam logic [7:0] STATUS_ADDR = 8'h10;
  localparam logic [7:0] HOPS_ADDR   = 8'h14;

  localparam logic [31:0] ENABLE  = 32'h1;
  localparam logic [31:0] TRACK   = 32'h2;
  localparam logic [31:0] FORCE   = 32'h4;
  localparam logic [31:0] RESTART = 32'h8;

  localparam logic [31:0] LOCKED  = 32'h01;
  localparam logic [31:0] LOSS    = 32'h02;
  localparam logic [31:0] DONE    = 32'h04;
  localparam logic [31:0] FAILED  = 32'h08;
  localparam logic [31:0] LIMIT   = 32'h10;
  localparam logic [31:0] MISSING = 32'h20;
  localparam logic [31:0] REFUSED = 32'h40;

  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        ref_rst_n;
  logic        presetn;
  logic        psel;
  logic        psel_narrow;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        fb;
  logic        comp_hi;
  logic        comp_lo;
  logic        enable;
  logic [30:0] th;
  logic [4:0]  band;
  logic        slew_bypass;
  logic        precharge;
  logic        inner;
  logic [1:0]  div_sel;
  logic [1:0]  win_code;
  logic        locked;
  logic        loss_of_lock;
  logic        search_done;
  logic        search_failed;
  logic        band_at_limit;
  logic        ref_missing;

  kimsett_ctrl #(.HOLDOFF_CYCLES(HOLDOFF)) dut (.*);

  // second controller with the window codes shifted down by one
  logic [31:0] prdata_narrow;
  logic        pslverr_narrow;
  logic [1:0]  win_code_narrow;

  kimsett_ctrl #(.WINDOW_MIN(-2), .WINDOW_MAX(0)) narrow (
    .ref_clk       (ref_clk),
    .ref_rst_n     (ref_rst_n),
    .pclk          (pclk),
    .presetn       (presetn),
    .psel          (psel_narrow),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata_narrow),
    .pready        (),
    .pslverr       (pslverr_narrow),
    .fb            (1'b0),
    .comp_hi       (1'b0),
    .comp_lo       (1'b0),
    .enable        (),
    .th            (),
    .band          (),
    .slew_bypass   (),
    .precharge     (),
    .inner         (),
    .div_sel       (),
    .win_code      (win_code_narrow),
    .locked        (),
    .loss_of_lock  (),
    .search_done   (),
    .search_failed (),
    .band_at_limit (),
    .ref_missing   ()
  );

  wire [80:0] outputs = {prdata, pready, pslverr, enable, th, band, slew_bypass, precharge,
                         inner, div_sel, win_code, locked, loss_of_lock, search_done,
                         search_failed, band_at_limit, ref_missing};

  // bookkeeping
  int passed;
  int failed;
  int cycle;
  int pclk_cycle;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s (ref cycle %0d, band %0d)", what, cycle, band);
    end
  endtask

  // the reference clock can be stopped, and stops low
  bit ref_running = 1'b1;

  always #(REF_PERIOD / 2) if (ref_running || ref_clk) ref_clk = ~ref_clk;
  always #(PCLK_PERIOD / 2) pclk = ~pclk;

  always @(posedge ref_clk) cycle++;
  always @(posedge pclk) pclk_cycle++;

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #100;
  endtask

  task automatic wait_pclk(input int count);
    repeat (count) @(posedge pclk);
    #100;
  endtask

  // apb master
  bit to_narrow;

  task automatic apb(input logic [7:0] address, input bit write, input logic [31:0] data,
                     output logic [31:0] read_data, output logic error);
    @(posedge pclk);
    #100;
    if (to_narrow)
      psel_narrow = 1'b1;
    else
      psel = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = write ? data : 32'hdead_beef;
    @(posedge pclk);
    #100;
    penable   = 1'b1;
    read_data = to_narrow ? prdata_narrow : prdata;
    error     = to_narrow ? pslverr_narrow : pslverr;
    @(posedge pclk);
    #100;
    psel        = 1'b0;
    psel_narrow = 1'b0;
    penable     = 1'b0;
    pwrite      = 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    logic        error;
    apb(address, 1'b1, data, ignored, error);
    check(!error, $sformatf("write to 0x%02h without pslverr", address));
  endtask

  task automatic read_reg(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb(address, 1'b0, '0, data, error);
    check(!error, $sformatf("read of 0x%02h without pslverr", address));
  endtask

  function automatic logic [31:0] expected_band_read(input logic [4:0] forced, input logic [4:0] current);
    return {19'b0, current, 3'b000, forced};
  endfunction

  // loop stand-in: vint in window widths from the centre, settling LAG cycles
  // after a band change or the end of precharge
  real        target;
  real        vint;
  int         lag = LAG;
  int         last_change;
  logic [4:0] band_before;

  always @(posedge ref_clk) begin
    #300;
    if (precharge || band !== band_before)
      last_change = cycle;
    band_before = band;
    if (precharge)
      vint = 0.0;
    else if (cycle - last_change >= lag)
      vint = (target - real'(band)) / 1.6;
    comp_hi = vint > (inner ? 0.375 : 0.5);
    comp_lo = vint < (inner ? -0.375 : -0.5);
  end

  // feedback clock around the rising reference edges
  bit     fb_run;
  int     fb_period;
  longint fb_nominal;

  task automatic start_fb();
    @(posedge ref_clk);
    fb_period  = REF_PERIOD;
    fb_nominal = longint'($time) + REF_PERIOD;
    fb_run     = 1'b1;
  endtask

  initial begin
    fb = 1'b0;
    forever begin
      wait (fb_run);
      if (fb_nominal > $time)
        #(fb_nominal - $time);
      if (fb_run)
        fb = 1'b1;
      #(fb_period / 2);
      fb = 1'b0;
      fb_nominal += fb_period;
    end
  end

  // event records
  bit         logging;
  int         band_changes;
  int         band_change_cycle [0:255];
  logic [4:0] band_change_value [0:255];
  int         trials;
  int         trial_cycle [0:15];
  int         trial_width [0:15];
  logic [4:0] trial_band [0:15];
  int         enable_cycle;
  int         inner_rise_cycle;
  int         inner_fall_cycle;
  int         bypass_fall_cycle;
  int         locked_cycle;

  always @(band)
    if (logging && !$isunknown(band) && band_changes < 256) begin
      band_change_cycle[band_changes] = cycle;
      band_change_value[band_changes] = band;
      band_changes++;
    end

  always @(posedge precharge)
    if (logging && trials < 16)
      trial_cycle[trials] = cycle;

  always @(negedge precharge)
    if (logging && trials < 16) begin
      trial_width[trials] = cycle - trial_cycle[trials];
      trial_band[trials]  = band;
      trials++;
    end

  always @(posedge enable) enable_cycle = cycle;
  always @(posedge inner) inner_rise_cycle = cycle;
  always @(negedge inner) inner_fall_cycle = cycle;
  always @(negedge slew_bypass) bypass_fall_cycle = cycle;
  always @(posedge locked) locked_cycle = cycle;

  task automatic clear_records();
    band_changes      = 0;
    trials            = 0;
    enable_cycle      = -1;
    inner_rise_cycle  = -1;
    inner_fall_cycle  = -1;
    bypass_fall_cycle = -1;
    locked_cycle      = -1;
    logging           = 1'b1;
  endtask

  // checks over the whole run
  bit monitor;
  int unknown_seen;
  int pready_low;
  int thermometer_errors;
  int stray_precharge;

  always @(posedge pclk)
    if (monitor) begin
      if ($isunknown(outputs))
        unknown_seen++;
      if (pready !== 1'b1)
        pready_low++;
    end

  always @(negedge ref_clk)
    if (monitor) begin
      for (int i = 0; i < 31; i++)
        if (th[i] !== (band > i))
          thermometer_errors++;
      if (precharge && !inner)
        stray_precharge++;
    end

  // sequence helpers
  task automatic start_sequence(input real position, input logic [31:0] control);
    target = position;
    write_reg(STATUS_ADDR, LOSS | REFUSED);
    clear_records();
    write_reg(CTRL_ADDR, control | RESTART);
  endtask

  task automatic wait_search(output bit finished);
    finished = 1'b0;
    for (int i = 0; i < STARTUP + 8 * TRIAL + 4 * SETTLE && !finished; i++) begin
      wait_cycles(1);
      finished = (bypass_fall_cycle >= 0);
    end
    wait_pclk(8);
  endtask

  task automatic wait_lock(output bit found);
    found = locked;
    for (int i = 0; i < 6 * WINDOW && !found; i++) begin
      wait_cycles(1);
      found = locked;
    end
  endtask

  function automatic bit trials_are(input int count, input logic [24:0] expected);
    if (trials != count)
      return 1'b0;
    for (int k = 0; k < count; k++)
      if (trial_band[k] != expected[24 - 5 * k -: 5])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit trial_timing_ok();
    for (int k = 0; k < trials; k++)
      if (trial_width[k] != PRECHARGE || trial_cycle[k] - trial_cycle[0] != k * TRIAL)
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit band_changed_at(input int at, input logic [4:0] value);
    for (int k = 0; k < band_changes; k++)
      if (band_change_cycle[k] == at && band_change_value[k] == value)
        return 1'b1;
    return 1'b0;
  endfunction

  // register block
  task automatic test_reset_values();
    logic [31:0] value;

    check(enable == 1'b0 && div_sel == 2'd2 && win_code == 2'd0, "reset: enable low, N = 8, window code 0");
    check(band == 5'd0 && th == '0, "reset: band 0");
    check(slew_bypass && !precharge && !inner, "reset: bypass set, precharge and inner clear");
    check(!locked && !loss_of_lock && !search_done && !search_failed && !band_at_limit && !ref_missing,
          "reset: status ports clear");
    read_reg(CTRL_ADDR, value);
    check(value == 32'h0, "reset: CTRL reads 0");
    read_reg(DIVIDE_ADDR, value);
    check(value == 32'h8, "reset: DIVIDE reads 8");
    read_reg(BAND_ADDR, value);
    check(value == 32'h0, "reset: BAND reads 0");
    read_reg(WINDOW_ADDR, value);
    check(value == 32'h0, "reset: WINDOW reads 0");
    read_reg(STATUS_ADDR, value);
    check(value == 32'h0, "reset: STATUS reads 0");
    read_reg(HOPS_ADDR, value);
    check(value == 32'h0, "reset: HOPS reads 0");

    wait_cycles(3 * STARTUP);
    check(band == 5'd0 && slew_bypass && !precharge && !search_done, "reset: nothing starts while disabled");
  endtask

  task automatic test_registers();
    logic [31:0] value;
    logic        error;
    logic [31:0] outside[3] = '{32'h1, 32'h2, 32'h3};

    for (int ratio = 6; ratio <= 9; ratio++) begin
      write_reg(DIVIDE_ADDR, ratio);
      read_reg(DIVIDE_ADDR, value);
      check(value == ratio && div_sel == 2'(ratio - 6), $sformatf("divide: ratio %0d accepted", ratio));
    end
    read_reg(STATUS_ADDR, value);
    check(!(value & REFUSED), "divide: accepted writes leave write_refused clear");

    for (int k = 0; k < 4; k++) begin
      int ratio;
      ratio = (k == 0) ? 5 : (k == 1) ? 10 : (k == 2) ? 0 : 15;
      write_reg(DIVIDE_ADDR, ratio);
      read_reg(DIVIDE_ADDR, value);
      check(value == 9 && div_sel == 2'd3, $sformatf("divide: ratio %0d refused, 9 kept", ratio));
      read_reg(STATUS_ADDR, value);
      check((value & REFUSED) != 0, $sformatf("divide: ratio %0d sets write_refused", ratio));
    end

    write_reg(STATUS_ADDR, ~REFUSED);
    read_reg(STATUS_ADDR, value);
    check((value & REFUSED) != 0, "sticky: write_refused kept by a write of 0 to its bit");
    write_reg(STATUS_ADDR, REFUSED);
    read_reg(STATUS_ADDR, value);
    check(value == 32'h0, "sticky: write_refused cleared by writing 1");

    write_reg(WINDOW_ADDR, 32'h0);
    check(win_code == 2'b00, "window: 0 accepted");
    read_reg(STATUS_ADDR, value);
    check(value == 32'h0, "window: the decoded code leaves write_refused clear");
    foreach (outside[i]) begin
      write_reg(WINDOW_ADDR, outside[i]);
      read_reg(WINDOW_ADDR, value);
      check(value == 32'h0 && win_code == 2'b00, $sformatf("window: code %0d refused outside the decoded span", outside[i]));
      read_reg(STATUS_ADDR, value);
      check(value == REFUSED, $sformatf("window: code %0d sets write_refused", outside[i]));
      write_reg(STATUS_ADDR, REFUSED);
    end

    to_narrow = 1'b1;
    write_reg(WINDOW_ADDR, 32'h2);
    check(win_code_narrow == 2'b10, "narrow window: -2 accepted with WINDOW_MIN = -2");
    write_reg(WINDOW_ADDR, 32'h1);
    read_reg(WINDOW_ADDR, value);
    check(value == 32'h2 && win_code_narrow == 2'b10, "narrow window: +1 refused above WINDOW_MAX = 0");
    read_reg(STATUS_ADDR, value);
    check(value == REFUSED, "narrow window: refusal sets its own write_refused");
    to_narrow = 1'b0;

    write_reg(BAND_ADDR, 32'hffff_ff35);
    read_reg(BAND_ADDR, value);
    check(value == expected_band_read(5'd21, 5'd0), "band: forced band written, current band read only");
    write_reg(BAND_ADDR, 32'h0);

    write_reg(CTRL_ADDR, RESTART | TRACK);
    read_reg(CTRL_ADDR, value);
    check(value == TRACK, "ctrl: restart reads 0");
    write_reg(CTRL_ADDR, 32'h0);

    for (int k = 0; k < 6; k++) begin
      logic [7:0] address;
      address = (k == 0) ? 8'h18 : (k == 1) ? 8'h1C : (k == 2) ? 8'h40 : (k == 3) ? 8'hFC : (k == 4) ? 8'h02 : 8'h13;
      apb(address, 1'b0, '0, value, error);
      check(error && value == 32'h0, $sformatf("unmapped: read of 0x%02h gives pslverr", address));
      apb(address, 1'b1, 32'hffff_ffff, value, error);
      check(error, $sformatf("unmapped: write to 0x%02h gives pslverr", address));
    end
    read_reg(STATUS_ADDR, value);
    check(value == 32'h0, "unmapped: writes do not set write_refused");
    read_reg(CTRL_ADDR, value);
    check(value == 32'h0 && !enable, "unmapped: writes change nothing");
    write_reg(DIVIDE_ADDR, 32'h8);
  endtask

  // start-up sequence and search
  task automatic test_search();
    bit finished;

    // a decision before the lagging vint settles would end the search at 16
    lag = LAG;
    start_sequence(13.3, ENABLE);
    wait_cycles(STARTUP - 10);
    check(slew_bypass && !precharge && !inner && band == 5'd0, "sequencer: bypass held during the start-up wait");
    wait_search(finished);
    check(finished, "search: finished");
    check(trial_cycle[0] - enable_cycle >= STARTUP && trial_cycle[0] - enable_cycle <= STARTUP + CROSSING,
          $sformatf("sequencer: first trial %0d cycles after enable", trial_cycle[0] - enable_cycle));
    check(trials_are(5, {5'd16, 5'd8, 5'd12, 5'd14, 5'd13}), "search: trials 16, 8, 12, 14, 13");
    check(trial_timing_ok(), "search: 8 cycles of precharge, one trial every 96 cycles");
    check(inner_rise_cycle == trial_cycle[0] && inner_fall_cycle == trial_cycle[4] + TRIAL,
          "search: inner window from the first trial to the last decision");
    check(bypass_fall_cycle - inner_fall_cycle == SETTLE, "closing: done 160 cycles after the search");
    check(band == 5'd13 && search_done && !search_failed, "search: band 13, done");

    lag = LAG;
    start_sequence(16.2, ENABLE);
    wait_search(finished);
    check(trials_are(1, {5'd16, 20'd0}), "early end: vint inside the inner window at the first trial");
    check(inner_fall_cycle == trial_cycle[0] + TRIAL, "early end: search ends after one trial");
    check(band == 5'd16 && search_done && !search_failed && !slew_bypass, "early end: band 16, done");
  endtask

  task automatic test_search_failed();
    bit          finished;
    bit          found;
    logic [31:0] value;

    start_sequence(33.0, ENABLE);
    start_fb();
    wait_search(finished);
    check(trials_are(5, {5'd16, 5'd24, 5'd28, 5'd30, 5'd31}), "beyond 31: trials 16, 24, 28, 30, 31");
    check(band == 5'd31 && search_done && search_failed, "beyond 31: search_failed at band 31");
    wait_lock(found);
    check(!found, "beyond 31: no lock with vint outside");
    read_reg(STATUS_ADDR, value);
    check(value == (DONE | FAILED | LIMIT), "beyond 31: STATUS shows done, failed and band_at_limit");

    start_sequence(-2.0, ENABLE);
    wait_search(finished);
    check(trials_are(5, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1}), "below 0: trials 16, 8, 4, 2, 1");
    check(band == 5'd0 && search_done && search_failed, "below 0: search_failed at band 0");
    wait_lock(found);
    check(!found, "below 0: no lock with vint outside");
    read_reg(STATUS_ADDR, value);
    check(value == (DONE | FAILED | LIMIT), "below 0: STATUS shows done, failed and band_at_limit");
    fb_run = 1'b0;
  endtask

  // the target moves while the search runs, so the closing stage must step
  task automatic closing_after(input real during, input real after, output bit finished);
    start_sequence(during, ENABLE);
    wait (inner_fall_cycle >= 0);
    target = after;
    wait_search(finished);
  endtask

  task automatic test_closing();
    bit finished;

    closing_after(13.3, 14.9, finished);
    check(band_changed_at(inner_fall_cycle + SETTLE + 1, 5'd14) &&
          band_changed_at(inner_fall_cycle + 2 * SETTLE + 1, 5'd15),
          "closing: two steps up, each after the settling wait");
    check(bypass_fall_cycle - inner_fall_cycle == 3 * SETTLE, "closing: done after the third wait");
    check(band == 5'd15 && search_done && !search_failed, "closing: band 15 without a failure");

    closing_after(13.3, 12.0, finished);
    check(band_changed_at(inner_fall_cycle + SETTLE + 1, 5'd12), "closing: one step down");
    check(band == 5'd12 && search_done && !search_failed, "closing: band 12 without a failure");

    closing_after(13.3, 16.2, finished);
    check(band == 5'd15 && search_done && search_failed, "closing: vint outside after two steps fails");
  endtask

  // lock and loss of lock
  task automatic test_lock();
    bit          finished;
    bit          found;
    logic [31:0] value;

    start_sequence(13.3, ENABLE);
    start_fb();
    wait_search(finished);
    wait_lock(found);
    check(found && locked_cycle - bypass_fall_cycle > 2 * WINDOW &&
          locked_cycle - bypass_fall_cycle <= 2 * WINDOW + CROSSING,
          $sformatf("lock: declared %0d cycles after the search", locked_cycle - bypass_fall_cycle));
    read_reg(STATUS_ADDR, value);
    check(value == (LOCKED | DONE), "lock: STATUS shows locked and done");
    wait_cycles(20 * WINDOW);
    check(locked && !loss_of_lock, "lock: held for 20 windows");

    fb_period = REF_PERIOD + 3 * REF_PERIOD / 100;
    wait_cycles(3 * WINDOW);
    check(!locked && loss_of_lock, "loss: a count error of two clears locked and sets loss_of_lock");
    start_fb();
    wait_lock(found);
    check(found && loss_of_lock, "loss: relocked, loss_of_lock is sticky");
    write_reg(STATUS_ADDR, LOSS);
    read_reg(STATUS_ADDR, value);
    check(value == (LOCKED | DONE), "loss: loss_of_lock cleared by writing 1");
    fb_period = REF_PERIOD - 3 * REF_PERIOD / 100;
    wait_cycles(3 * WINDOW);
    read_reg(STATUS_ADDR, value);
    check(value == (LOSS | DONE), "loss: a second loss sets loss_of_lock again");

    start_sequence(31.2, ENABLE);
    start_fb();
    wait_search(finished);
    wait_lock(found);
    check(found && band == 5'd31, "limit loss: locked at band 31");
    target = 33.0;
    wait_cycles(40);
    wait_pclk(6);
    read_reg(STATUS_ADDR, value);
    check(value == (LOSS | DONE | LIMIT) && band == 5'd31,
          "limit loss: vint above the window at band 31 raises loss_of_lock");
  endtask

  // tracking hops and their hold-off
  task automatic test_holdoff();
    bit          finished;
    bit          found;
    logic [31:0] value;
    int          first;

    start_sequence(13.3, ENABLE | TRACK);
    start_fb();
    wait_search(finished);
    wait_lock(found);
    write_reg(HOPS_ADDR, 32'h0);
    check(found && band == 5'd13, "hold-off: locked at band 13 with tracking on");

    band_changes = 0;
    target       = 14.9;
    wait_cycles(30);
    check(band == 5'd14 && !slew_bypass, "hold-off: first hop up with the ramp active");
    first = band_change_cycle[0];
    wait_cycles(first + HOLDOFF - 1 - cycle);
    check(band == 5'd14 && band_changes == 1, "hold-off: second hop refused before HOLDOFF_CYCLES");
    wait_cycles(10);
    check(band == 5'd15 && band_changes == 2 && band_change_cycle[1] - first == HOLDOFF,
          "hold-off: second hop taken exactly HOLDOFF_CYCLES after the first");

    target = 13.0;
    wait_cycles(2 * HOLDOFF + 20);
    check(band == 5'd13 && band_changes == 4 && band_change_cycle[3] - band_change_cycle[2] == HOLDOFF,
          "hold-off: two hops down, HOLDOFF_CYCLES apart");
    wait_pclk(8);
    read_reg(HOPS_ADDR, value);
    check(value == 32'h0002_0002, $sformatf("hops: two up and two down counted (0x%08h)", value));
    write_reg(HOPS_ADDR, 32'h1234_5678);
    read_reg(HOPS_ADDR, value);
    check(value == 32'h0, "hops: any write clears both counts");

    // saturation without 65535 real hops
    force dut.registers.hops_up = 16'hfffe;
    wait_pclk(1);
    release dut.registers.hops_up;
    target = 14.9;
    wait_cycles(2 * HOLDOFF + 40);
    check(band == 5'd15, "hops: two more hops up");
    wait_pclk(8);
    read_reg(HOPS_ADDR, value);
    check(value == 32'h0000_ffff, "hops: up count saturates at 0xffff");

    write_reg(CTRL_ADDR, ENABLE);
    wait_pclk(8);
    target = 17.5;
    wait_cycles(2 * HOLDOFF);
    check(band == 5'd15, "tracking off: no hop with track_enable clear");
    fb_run = 1'b0;
  endtask

  // forced band
  task automatic test_force();
    bit          finished;
    bit          found;
    logic [31:0] value;

    write_reg(HOPS_ADDR, 32'h0);
    write_reg(BAND_ADDR, 32'd20);
    start_sequence(20.1, ENABLE | TRACK | FORCE);
    wait_cycles(CROSSING + 10);
    check(band == 5'd20 && th == {11'b0, {20{1'b1}}}, "force: band follows the forced band");
    start_fb();
    wait_lock(found);
    check(found && trials == 0 && !search_done && slew_bypass, "force: locked with no search, bypass held");
    write_reg(BAND_ADDR, 32'd21);
    wait_cycles(CROSSING + 10);
    check(band == 5'd21, "force: a new forced band is taken at once");
    wait_pclk(8);
    read_reg(BAND_ADDR, value);
    check(value == expected_band_read(5'd21, 5'd21), "force: BAND reads forced and current band");
    read_reg(HOPS_ADDR, value);
    check(value == 32'h0, "force: forced changes are not counted as hops");

    clear_records();
    write_reg(CTRL_ADDR, ENABLE | TRACK);
    wait_search(finished);
    check(trials_are(3, {5'd16, 5'd24, 5'd20, 10'd0}), "force released: the sequence starts again and searches");
    check(band == 5'd20 && search_done, "force released: band 20");

    write_reg(CTRL_ADDR, 32'h0);
    wait_cycles(10);
    wait_pclk(6);
    check(!enable && slew_bypass && !search_done && !locked, "disable: search and lock cleared, bypass set");
    fb_run = 1'b0;
  endtask

  // reference monitor
  task automatic test_ref_monitor();
    bit          finished;
    bit          found;
    logic [31:0] value;
    int          stop_cycle;
    int          missing_cycle;

    start_sequence(13.3, ENABLE);
    start_fb();
    wait_search(finished);
    wait_lock(found);
    check(found, "ref missing: locked first");

    @(negedge ref_clk);
    ref_running   = 1'b0;
    stop_cycle    = pclk_cycle;
    missing_cycle = -1;
    for (int i = 0; i < 4 * MISSING_BOUND && missing_cycle < 0; i++) begin
      @(posedge pclk);
      #100;
      if (ref_missing && !locked && !search_done && loss_of_lock)
        missing_cycle = pclk_cycle;
    end
    check(missing_cycle > 0 && missing_cycle - stop_cycle <= MISSING_BOUND,
          $sformatf("ref missing: flagged %0d pclk cycles after the reference stopped", missing_cycle - stop_cycle));
    read_reg(STATUS_ADDR, value);
    check(value == (LOSS | MISSING), "ref missing: STATUS shows loss_of_lock and ref_missing only");

    ref_running = 1'b1;
    wait_pclk(16);
    read_reg(STATUS_ADDR, value);
    check(!(value & MISSING) && (value & LOSS), "ref back: ref_missing clears, loss_of_lock stays");
    fb_run = 1'b0;
  endtask

  initial begin
    passed      = 0;
    failed      = 0;
    cycle       = 0;
    pclk_cycle  = 0;
    monitor     = 1'b0;
    logging     = 1'b0;
    to_narrow   = 1'b0;
    fb_run      = 1'b0;
    fb_period   = REF_PERIOD;
    target      = 0.0;
    vint        = 0.0;
    last_change = 0;
    psel        = 1'b0;
    psel_narrow = 1'b0;
    penable     = 1'b0;
    pwrite      = 1'b0;
    paddr       = '0;
    pwdata      = '0;
    comp_hi     = 1'b0;
    comp_lo     = 1'b0;
    ref_rst_n   = 1'b0;
    presetn     = 1'b0;
    unknown_seen       = 0;
    pready_low         = 0;
    thermometer_errors = 0;
    stray_precharge    = 0;

    wait_pclk(4);
    presetn = 1'b1;
    #1300;
    ref_rst_n = 1'b1;
    wait_cycles(4);
    monitor = 1'b1;

    test_reset_values();
    test_registers();
    test_search();
    test_search_failed();
    test_closing();
    test_lock();
    test_holdoff();
    test_force();
    test_ref_monitor();

    check(unknown_seen == 0, "no unknown output after reset");
    check(pready_low == 0, "pready always high");
    check(thermometer_errors == 0, "thermometer code always matches the band");
    check(stray_precharge == 0, "precharge only with the inner window");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
