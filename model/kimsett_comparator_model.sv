module kimsett_comparator_model
  import kimsett_model_pkg::*;
(
  input  logic            ref_clk,
  input  logic            inner,
  input  logic [1:0]      win_code,
  input  filter_segment_t filter,
  output logic            comp_hi,
  output logic            comp_lo
);

  timeunit 1fs;
  timeprecision 1fs;

  initial begin
    comp_hi = 1'b0;
    comp_lo = 1'b0;
  end

  // the window code moves both edges by whole ladder taps
  function automatic real shift();
    return window_step * real'($signed(win_code));
  endfunction

  task automatic decide(logic high, logic low);
    #(comparator_delay * 1e15);
    comp_hi = high;
    comp_lo = low;
  endtask

  // The measured edges hold each comparator's offset. A step set holds no edges, so both
  // outputs stay low, which steers nothing with the band forced and tracking off.
  always @(posedge ref_clk)
    if (!step_set) begin
      automatic filter_segment_t now = filter_at(filter, $realtime * 1e-15);
      automatic real upper = (inner ? inner_high : window_high) + shift();
      automatic real lower = (inner ? inner_low : window_low) + shift();
      fork
        decide(now.vint > upper, now.vint < lower);
      join_none
    end

endmodule
