`timescale 1ps/1ps

module kimsett_ctrl_reset_tb;

  localparam int REF_PERIOD  = 2500;
  localparam int PCLK_PERIOD = 5000;
  localparam int FB_PERIOD   = 2500;

  logic        ref_clk;
  logic        ref_rst_n;
  logic        pclk;
  logic        presetn;
  logic        psel;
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

  kimsett_ctrl dut (.*);

  localparam int OUTPUT_BITS = 81;

  wire [OUTPUT_BITS-1:0] outputs = {prdata, pready, pslverr, enable, th, band, slew_bypass,
                                    precharge, inner, div_sel, win_code, locked, loss_of_lock,
                                    search_done, search_failed, band_at_limit, ref_missing};

  function automatic int count_unknowns(input logic [OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  // clocks start once the inputs are released
  bit running = 1'b0;

  always #(REF_PERIOD / 2) if (running) ref_clk = ~ref_clk;
  always #(PCLK_PERIOD / 2) if (running) pclk = ~pclk;
  always #(FB_PERIOD / 2) if (running) fb = ~fb;

  int reset_unknowns;
  int counter_error;

  task automatic count_at(input string when);
    int found;
    found = count_unknowns(outputs);
    if (found != 0)
      $display("%0d unknown output bits %s: %b", found, when, outputs);
    reset_unknowns += found;
  endtask

  initial begin
    reset_unknowns = 0;

    // the counter itself must see x and z
    counter_error = (count_unknowns({78'b0, 1'bx, 1'bz, 1'b1}) != 2) ||
                    (count_unknowns('0) != 0);
    if (counter_error)
      $display("FAIL: unknown bit counter");

    // every input unknown, both resets held
    {ref_clk, pclk, fb, comp_hi, comp_lo, psel, penable, pwrite, paddr, pwdata} = 'x;
    ref_rst_n = 1'b0;
    presetn   = 1'b0;
    #20000;

    // inputs known while reset is held
    ref_clk = 1'b0;
    pclk    = 1'b0;
    fb      = 1'b0;
    comp_hi = 1'b0;
    comp_lo = 1'b1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'h0;
    #700;
    running = 1'b1;
    #20000;
    count_at("with reset held");

    // the resets are released apart and off the clock edges
    presetn = 1'b1;
    #3100;
    ref_rst_n = 1'b1;
    fork
      repeat (4) @(posedge ref_clk);
      repeat (4) @(posedge pclk);
      repeat (4) @(posedge fb);
    join
    #100;
    count_at("after four clocks of each domain");

    repeat (200) @(posedge ref_clk);
    #100;
    count_at("after 200 reference cycles");

    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns == 0 && !counter_error) begin
      $display("1 passed, 0 failed");
      $finish(0);
    end else begin
      $display("0 passed, 1 failed");
      $fatal(1, "unknown outputs after reset");
    end
  end

endmodule
