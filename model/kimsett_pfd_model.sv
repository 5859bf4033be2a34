module kimsett_pfd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  timeunit 1fs;
  timeprecision 1fs;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // The reset is immediate here. The transistor reset pulse and the up/down mismatch
  // during it are carried by the pump's measured offset.
  always @(posedge ref_clk)
    if (dn)
      dn = 1'b0;
    else
      up = 1'b1;

  always @(posedge fb)
    if (up)
      up = 1'b0;
    else
      dn = 1'b1;

  // a start in lock from a testbench
  task automatic clear();
    up = 1'b0;
    dn = 1'b0;
  endtask

endmodule
