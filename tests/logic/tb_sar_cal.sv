// Self-checking bench of sar_cal inside a behavioural model of the calibration loop.
//
// Loop model: clkref = ~clk (40 MHz). On every clkref rising edge while strobe is high
// the comparator fires and its SR latch holds
//     cmp = (s * (d - target) + off > 0),   s = +1 with chop = 0, -1 with chop = 1,
// where target is the code at which the replica matches the switched-capacitor
// resistor and off (in codes) stands for the replica and comparator offsets; chop flips
// only the wanted term. For an integer target and an offset that keeps both searches
// off the rails, the first search ends at target - ceil(off), the second at
// target + ceil(off) - 1, and their rounded mean is exactly the target.
//
// Prints "failures = N".

`timescale 1ns / 1ps

module tb_sar_cal;

  localparam real TCLK = 25.0;  // 40 MHz

  logic       clk = 1'b0;
  logic       clk_on = 1'b1;
  logic       rst_n;          // unknown until the first reset_and_release
  logic       cmp = 1'b0;
  wire  [5:0] d;
  wire        done, strobe, chop;

  real        target = 28.0;
  real        off = 0.0;
  integer     failures = 0;

  // Bookkeeping of the running calibration.
  integer     strobes = 0;      // clkref firings since release
  integer     edges = 0;        // clk rising edges since release
  integer     done_edge = -1;   // edge count when done was first seen high
  integer     bad_strobe = 0;   // strobe high in two successive cycles, or after done
  logic       prev_strobe = 1'b0;

  sar_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .d(d), .done(done),
               .strobe(strobe), .chop(chop));

  always #(TCLK / 2) if (clk_on) clk = ~clk;

  // Comparator: fires on clkref rising = clk falling.
  always @(negedge clk) begin
    if (strobe) begin
      cmp <= ((chop ? -1.0 : 1.0) * ($itor(d) - target) + off) > 0.0;
      strobes = strobes + 1;
    end
  end

  always @(posedge clk) begin
    if (rst_n) begin
      edges = edges + 1;
      if (strobe && prev_strobe && dut.SETTLE > 1) bad_strobe = bad_strobe + 1;
      if (strobe && done) bad_strobe = bad_strobe + 1;
      prev_strobe = strobe;
    end
  end
  always @(posedge done) if (done_edge < 0) done_edge = edges;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL t=%0t: %s (target %0.2f off %0.2f d %0d done %b chop %b strobe %b)",
             $time, what, target, off, d, done, strobe, chop);
  endtask

  // Reset values, checked while rst_n is low.
  task automatic check_reset_values(input string where);
    if (d !== 6'd32 || done !== 1'b0 || strobe !== 1'b0 || chop !== 1'b0)
      fail({"reset values ", where});
  endtask

  // Hold reset for a few cycles, release off the clock edge, clear the bookkeeping.
  task automatic reset_and_release;
    rst_n = 1'b0;
    #1;
    check_reset_values("at assert");
    #(3 * TCLK + 7);
    check_reset_values("while held");
    strobes = 0; edges = 0; done_edge = -1; bad_strobe = 0; prev_strobe = 1'b0;
    rst_n = 1'b1;
  endtask

  // Expected result: a = largest code with a - target + off <= 0 (else 0),
  // b = largest code with -(b - target) + off > 0, i.e. b < target + off (else 0),
  // d = (a + b + 1) >> 1.
  function automatic integer expected(input real t, input real o);
    integer a, b, c;
    a = 0; b = 0;
    for (c = 0; c < 64; c++) begin
      if ($itor(c) - t + o <= 0.0) a = c;
      if ($itor(c) < t + o) b = c;
    end
    return (a + b + 1) >> 1;
  endfunction

  // One calibration from reset; checks the result, the time and the strobe count,
  // then that the state stays frozen.
  task automatic check_cal(input real t, input real o, input integer want);
    integer i;
    logic [5:0] d_done;
    target = t; off = o;
    reset_and_release;
    i = 0;
    while (!done && i < 200) begin @(posedge clk); i++; end
    #1;
    if (!done) fail("done never rose");
    else begin
      if (d !== want[5:0]) fail($sformatf("code %0d, want %0d", d, want));
      if (done_edge != 2 + 12 * dut.SETTLE + 2 * dut.LEAD)
        fail($sformatf("done at clk edge %0d after release", done_edge));
      if (strobes != 12) fail($sformatf("%0d comparator firings, want 12", strobes));
      if (chop !== 1'b0 || strobe !== 1'b0) fail("chop or strobe high after done");
    end
    d_done = d;
    repeat (20) @(posedge clk);
    #1;
    if (d !== d_done || !done || strobe || chop) fail("state moved after done");
    if (bad_strobe != 0) fail("strobe longer than one cycle or after done");
  endtask

  integer t, k;
  real offs[9] = '{0.0, 0.4, -0.4, 1.7, -1.7, 3.0, -3.0, 3.6, -3.6};
  integer a_code;

  initial begin
    // 1. Searches converge, offset-free and with offsets, targets 4..59.
    for (t = 4; t <= 59; t++)
      for (k = 0; k < 9; k++)
        check_cal($itor(t), offs[k], t);

    // 2. The ends and beyond: the result saturates at 0 and 63.
    for (t = 0; t <= 3; t++)   check_cal($itor(t), 0.0, t);
    for (t = 60; t <= 63; t++) check_cal($itor(t), 0.0, t);
    check_cal(-10.0, 0.0, 0);
    check_cal(80.0, 0.0, 63);

    // 3. Targets between codes: within one code of the target, as the model predicts.
    check_cal(28.3, 0.0, expected(28.3, 0.0));
    check_cal(28.7, 2.2, expected(28.7, 2.2));
    check_cal(40.5, -1.5, expected(40.5, -1.5));
    if (expected(28.3, 0.0) != 28 || expected(28.7, 2.2) < 28 || expected(28.7, 2.2) > 29)
      fail("model arithmetic");

    // 4. A comparator offset that only the pair of chopped searches cancels:
    //    the first search alone is 4 codes off, the mean is exact.
    target = 30.0; off = 4.0;
    reset_and_release;
    wait (chop === 1'b1);
    a_code = dut.code_a;
    if (a_code != 26) fail($sformatf("first search %0d, want 26 with the offset", a_code));
    wait (done === 1'b1);
    #1;
    if (d !== 6'd30) fail("offset not cancelled by the chopped pair");
    target = 30.0; off = -4.0;
    reset_and_release;
    wait (chop === 1'b1);
    if (dut.code_a != 34) fail("first search with negative offset");
    wait (done === 1'b1);
    #1;
    if (d !== 6'd30) fail("negative offset not cancelled");

    // 5. Reset in the middle of the first and of the second search restarts from 32.
    target = 50.0; off = 0.0;
    reset_and_release;
    repeat (10) @(posedge clk);
    #3;
    if (d === 6'd32) fail("first search did not move from 32");
    rst_n = 1'b0;
    #1;
    check_reset_values("mid first search");
    check_cal(11.0, 1.0, 11);

    target = 50.0; off = 0.0;
    reset_and_release;
    wait (chop === 1'b1);
    repeat (9) @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    check_reset_values("mid second search");
    check_cal(45.0, -2.0, 45);

    // 6. Reset after done restarts and finds a new target.
    check_cal(20.0, 0.0, 20);
    if (!done) fail("done not held");
    rst_n = 1'b0;
    #1;
    check_reset_values("after done");
    check_cal(37.0, 0.0, 37);

    // 7. Reset asserted with the clock stopped acts at once; no clock: done stays 0.
    check_cal(33.0, 0.0, 33);
    clk_on = 1'b0;
    #100;
    rst_n = 1'b0;
    #1;
    check_reset_values("without clock");
    #50;
    rst_n = 1'b1;
    #5000;
    if (done !== 1'b0 || d !== 6'd32 || strobe !== 1'b0 || chop !== 1'b0)
      fail("state moved without a clock");
    clk_on = 1'b1;
    #(TCLK);
    // ... and the clock coming back starts the calibration.
    i_wait_done();
    if (d !== 6'd33) fail("calibration after the clock returned");

    $display("failures = %0d", failures);
    $finish;
  end

  task automatic i_wait_done;
    integer i;
    i = 0;
    while (!done && i < 200) begin @(posedge clk); i++; end
    #1;
    if (!done) fail("done never rose after the clock returned");
  endtask

  // Safety net against a hang.
  initial begin
    #50_000_000;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
