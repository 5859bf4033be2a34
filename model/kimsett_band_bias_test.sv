module kimsett_band_bias_test;

  import kimsett_model_pkg::*;

  timeunit 1fs;
  timeprecision 1fs;

  // tests/cases/model_round.txt: the up hop waits 0.3 us and ramps over 4 us, the down hop
  // waits 0.05 us and ramps over 5 us
  localparam real SETTLE = 6e-6;

  logic [30:0] th = 31'h0000ffff;
  logic        slew_bypass = 1'b1;
  real         position;
  int          position_id;

  kimsett_band_bias_model band_bias (.th(th), .slew_bypass(slew_bypass), .position(position),
                                     .position_id(position_id));

  `include "kimsett_check.svh"

  // the position is published every 5 ns while a unit ramps, so it is read just after an update
  task automatic after(real elapsed, string what, real expected);
    #(elapsed * 1e15 + 1);
    check(what, position, expected, 0.01);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=FILE given");
    load(path);
    #(1e-6 * 1e15);
    check("band 16 at rest", position, 16.0, 1e-9);
    slew_bypass = 1'b0;
    #(1e-6 * 1e15);

    // hop up, along the up table
    th[16] = 1'b1;
    after(0.2e-6, "hop up 0.2 us after the change", 16.0);
    after(3.1e-6, "hop up 3.3 us after the change", 16.75);
    after(SETTLE - 3.3e-6, "hop up settled", 17.0);

    // hop down, along the down table
    th[16] = 1'b0;
    after(1.3e-6, "hop down 1.3 us after the change", 16.75);
    after(2.0e-6, "hop down 3.3 us after the change", 16.35);
    after(SETTLE - 3.3e-6, "hop down settled", 16.0);

    // a hop down reversed halfway continues up from where it stood, along the up table
    th[16] = 1'b1;
    #(SETTLE * 1e15);
    th[16] = 1'b0;
    after(2.55e-6, "hop down halfway", 17.0 - 0.5);
    th[16] = 1'b1;
    after(2.3e-6, "reversed hop 2.3 us after the reversal", 16.5 + 0.5 * 0.5);
    after(SETTLE, "reversed hop settled", 17.0);

    // with the bypass a unit switches at once
    slew_bypass = 1'b1;
    th[16] = 1'b0;
    after(0.0, "bypassed hop down", 16.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
