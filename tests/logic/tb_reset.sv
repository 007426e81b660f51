// Reset bench of sar_cal: counts unknown (x or z) output bits after reset is asserted.
//
// Power-up as in the circuit: every flop starts unknown, rst_n is low from time 0
// and the comparator's SR latch holds an unknown value until its first firing. The
// outputs are sampled 1 ns after reset asserts, at every clk edge, and at every output
// change, through a calibration, a reset in the middle of a search, a reset after
// done, and a reset with the clock stopped.
//
// Prints "reset_unknowns = N" (unknown bits summed over all samples).

`timescale 1ns / 1ps

module tb_reset;

  localparam real TCLK = 25.0;

  logic       clk = 1'b0;
  logic       clk_on = 1'b1;
  logic       rst_n;
  logic       cmp;            // unknown until the comparator first fires
  logic       armed = 1'b0;   // sampling on: reset has been asserted once
  wire  [5:0] d;
  wire        done, strobe, chop;
  integer     unknowns = 0;
  integer     samples = 0;

  sar_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .d(d), .done(done),
               .strobe(strobe), .chop(chop));

  always #(TCLK / 2) if (clk_on) clk = ~clk;

  // Comparator on clkref's rising edge (clk falling), target 21, no offset.
  always @(negedge clk) if (strobe === 1'b1) cmp <= ((chop ? -1.0 : 1.0) * ($itor(d) - 21.0)) > 0.0;

  task automatic sample;
    logic [8:0] v;
    v = {d, done, strobe, chop};
    samples = samples + 1;
    for (int i = 0; i < 9; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) unknowns = unknowns + 1;
  endtask

  always @(posedge clk or negedge clk) if (armed) #0.1 sample;
  always @(d or done or strobe or chop) if (armed) #0 sample;

  initial begin
    rst_n = 1'bx;
    cmp = 1'bx;
    #0.5 rst_n = 1'b0;              // power-on reset, clock already running
    #1 armed = 1'b1;
    sample;
    #(4 * TCLK + 3) rst_n = 1'b1;
    wait (done === 1'b1);           // a whole calibration
    repeat (5) @(posedge clk);
    #4 rst_n = 1'b0;                // reset after done
    #(2 * TCLK) rst_n = 1'b1;
    repeat (23) @(posedge clk);     // mid first search
    #2 rst_n = 1'b0;
    #(TCLK) rst_n = 1'b1;
    wait (chop === 1'b1);           // mid second search
    repeat (7) @(posedge clk);
    #6 rst_n = 1'b0;
    #(TCLK) rst_n = 1'b1;
    wait (done === 1'b1);
    #(3 * TCLK);
    clk_on = 1'b0;                  // clock stopped, then reset
    #40 rst_n = 1'b0;
    #1 sample;
    #200 rst_n = 1'b1;
    #1000 sample;
    $display("reset samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #1_000_000;
    $display("FAIL: reset bench timed out");
    $display("reset_unknowns = %0d", unknowns + 1);
    $finish;
  end

endmodule
