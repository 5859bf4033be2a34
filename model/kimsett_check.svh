  int passed = 0;
  int failed = 0;

  function automatic void check(string what, real value, real expected, real tolerance);
    if (value - expected <= tolerance && expected - value <= tolerance) begin
      passed++;
      $display("pass: %s = %g (expected %g)", what, value, expected);
    end else begin
      failed++;
      $display("FAIL: %s = %g, expected %g within %g", what, value, expected, tolerance);
    end
  endfunction
