// The model with the logic as a testbench sees it: the register addresses, the top's
// ports, the top, the simulation time in seconds and an APB host as software drives it.
// Included in a testbench module that declares pclk and a function
// apb_response(address, error), which judges every access.

  // register addresses (architecture, Logic)
  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] BAND   = 8'h08;
  localparam logic [7:0] WINDOW = 8'h0C;
  localparam logic [7:0] STATUS = 8'h10;
  localparam logic [7:0] HOPS   = 8'h14;

  logic            ref_clk = 1'b0;
  logic            pclk = 1'b0;
  logic            ref_rst_n = 1'b0;
  logic            presetn = 1'b0;
  logic            psel = 1'b0;
  logic            penable = 1'b0;
  logic            pwrite = 1'b0;
  logic [7:0]      paddr = '0;
  logic [31:0]     pwdata = '0;
  logic [31:0]     prdata;
  logic            pready;
  logic            pslverr;
  real             temperature;
  logic            fb;
  logic [4:0]      band;
  logic            locked;
  logic            loss_of_lock;
  logic            search_done;
  logic            search_failed;
  logic            band_at_limit;
  logic            ref_missing;
  filter_segment_t filter;
  real             band_position;

  kimsett_model_top dut (.*);

  function automatic real now();
    return $realtime * 1e-15;
  endfunction

  // Signals change on the falling pclk edge, and read data and the error are taken in
  // the access phase before the rising edge that ends it, so the host never races the registers.
  task automatic apb_transfer(logic write, logic [7:0] address, logic [31:0] data, output logic [31:0] read);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    while (!pready)
      @(negedge pclk);
    read = prdata;
    apb_response(address, pslverr);
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(logic [7:0] address, logic [31:0] data);
    logic [31:0] ignored;
    apb_transfer(1'b1, address, data, ignored);
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data);
    apb_transfer(1'b0, address, '0, data);
  endtask
