module apb_registers #(
  parameter int WINDOW_MIN = 0,
  parameter int WINDOW_MAX = 0
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        ref_locked,
  input  logic        ref_search_done,
  input  logic        ref_search_failed,
  input  logic        ref_band_at_limit,
  input  logic        ref_missing,
  input  logic [4:0]  current_band,
  input  logic        hop_up,
  input  logic        hop_down,
  input  logic        lock_lost,
  output logic        enable,
  output logic        track_enable,
  output logic        force_enable,
  output logic [4:0]  force_band,
  output logic        restart_toggle,
  output logic [1:0]  div_sel,
  output logic [1:0]  win_code,
  output logic        locked,
  output logic        loss_of_lock,
  output logic        search_done,
  output logic        search_failed,
  output logic        band_at_limit
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] DIVIDE = 8'h04;
  localparam logic [7:0] BAND   = 8'h08;
  localparam logic [7:0] WINDOW = 8'h0C;
  localparam logic [7:0] STATUS = 8'h10;
  localparam logic [7:0] HOPS   = 8'h14;

  logic [15:0] hops_up;
  logic [15:0] hops_down;
  logic        missing_before;
  logic        write_refused;

  assign pready = 1'b1;

  // read decode
  logic [31:0] read_data;
  logic        mapped;

  always_comb begin
    read_data = '0;
    mapped    = 1'b1;
    case (paddr)
      CTRL:    read_data[2:0]  = {force_enable, track_enable, enable};
      DIVIDE:  read_data[3:0]  = {2'b00, div_sel} + 4'd6;
      BAND:    read_data[12:0] = {current_band, 3'b000, force_band};
      WINDOW:  read_data[1:0]  = win_code;
      STATUS:  read_data[6:0]  = {write_refused, ref_missing, band_at_limit, search_failed,
                                  search_done, loss_of_lock, locked};
      HOPS:    read_data       = {hops_down, hops_up};
      default: mapped          = 1'b0;
    endcase
  end

  // write checks
  wire               write        = psel && penable && pwrite && mapped;
  wire [3:0]         ratio        = pwdata[3:0];
  wire               ratio_ok     = (ratio >= 4'd6) && (ratio <= 4'd9);
  wire signed [31:0] window_value = 32'($signed(pwdata[1:0]));
  wire               window_ok    = (window_value >= WINDOW_MIN) && (window_value <= WINDOW_MAX);
  wire               refused      = write && ((paddr == DIVIDE && !ratio_ok) || (paddr == WINDOW && !window_ok));
  wire               clear_hops   = write && paddr == HOPS;
  wire               write_status = write && paddr == STATUS;

  // zero wait states, so read data and the error are taken in the setup phase
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= (psel && !penable && !pwrite) ? read_data : '0;
      pslverr <= psel && !penable && !mapped;
    end
  end

  // control registers
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable         <= 1'b0;
      track_enable   <= 1'b0;
      force_enable   <= 1'b0;
      force_band     <= '0;
      div_sel        <= 2'd2;
      win_code       <= '0;
      restart_toggle <= 1'b0;
    end else begin
      if (write && paddr == CTRL && pwdata[3])
        restart_toggle <= ~restart_toggle;

      if (write && paddr == CTRL)
        {force_enable, track_enable, enable} <= pwdata[2:0];
      if (write && paddr == DIVIDE && ratio_ok)
        div_sel <= 2'(ratio - 4'd6);
      if (write && paddr == BAND)
        force_band <= pwdata[4:0];
      if (write && paddr == WINDOW && window_ok)
        win_code <= pwdata[1:0];
    end
  end

  // status as seen by software, with a missing reference masking the
  // flags that the stopped reference domain can no longer clear
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      locked         <= 1'b0;
      search_done    <= 1'b0;
      search_failed  <= 1'b0;
      band_at_limit  <= 1'b0;
      loss_of_lock   <= 1'b0;
      write_refused  <= 1'b0;
      missing_before <= 1'b0;
    end else begin
      locked         <= ref_locked && !ref_missing;
      search_done    <= ref_search_done && !ref_missing;
      search_failed  <= ref_search_failed;
      band_at_limit  <= ref_band_at_limit;
      missing_before <= ref_missing;

      if (lock_lost || (ref_missing && !missing_before && locked))
        loss_of_lock <= 1'b1;
      else if (write_status && pwdata[1])
        loss_of_lock <= 1'b0;

      if (refused)
        write_refused <= 1'b1;
      else if (write_status && pwdata[6])
        write_refused <= 1'b0;
    end
  end

  // hop counters
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      hops_up   <= '0;
      hops_down <= '0;
    end else if (clear_hops) begin
      hops_up   <= '0;
      hops_down <= '0;
    end else begin
      if (hop_up && hops_up != '1)
        hops_up <= hops_up + 1'b1;
      if (hop_down && hops_down != '1)
        hops_down <= hops_down + 1'b1;
    end
  end

endmodule
