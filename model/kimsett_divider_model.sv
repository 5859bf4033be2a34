module kimsett_divider_model
  import kimsett_model_pkg::*;
(
  input  logic           enable,
  input  logic [1:0]     div_sel,
  input  phase_segment_t phase,
  input  int             phase_id,
  output logic           fb
);

  timeunit 1fs;
  timeprecision 1fs;

  localparam real HIGH_TIME = 1e-9;

  real boundary = 0.0;
  int  generation = 0;

  initial fb = 1'b0;

  function automatic int ratio();
    return 6 + int'(div_sel);
  endfunction

  task automatic output_edge();
    #(divider_delay * 1e15);
    fb = 1'b1;
    #(HIGH_TIME * 1e15);
    fb = 1'b0;
  endtask

  // the count ends when the ring phase reaches the next multiple of the ratio
  task automatic count(int ticket);
    forever begin
      real wait_time = phase_crossing(phase, boundary) - $realtime * 1e-15;
      if (wait_time > 0)
        #(wait_time * 1e15);
      if (ticket != generation)
        return;
      boundary = boundary + ratio();
      fork
        output_edge();
      join_none
    end
  endtask

  always @(phase_id) begin
    generation++;
    if (!enable || phase.running == 0.0) begin
      boundary = ratio();
    end else begin
      automatic int ticket = generation;
      fork
        count(ticket);
      join_none
    end
  end

endmodule
