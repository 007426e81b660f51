// Bench of sar_cal_cosim: inputs that pass through x, as an input bridge with an
// unknown band gives them, must clock the logic once per clock edge.
//
// Every clock rise goes 0 -> x -> 1 and every fall 1 -> x -> 0, 2 ps in x, and cmp
// passes through x when it changes. The comparator model is tb_sar_cal's (target 28,
// no offset). Checks: one posedge inside the wrapper per clock rise, done at the edge
// the logic's timing sets (58th after release) with code 28, and an unknown rst_n
// holding the reset values.
// Prints "failures = N".

`timescale 1ns / 1ps

module tb_cosim;

  localparam real TCLK = 25.0;

  logic       clk = 1'b0;   // the clean clock the bridge follows
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [2:0] in;
  wire  [8:0] out;
  wire  [5:0] d = {~out[8], out[7:3]};
  wire        done = out[2], strobe = out[1], chop = out[0];
  integer     failures = 0;
  integer     clk_edges = 0, logic_edges = 0, done_edge = -1;

  sar_cal_cosim dut (.in(in), .out(out));

  // bridge: each change of clk and cmp spends 2 ps in x first
  always @(clk) begin in[2] = 1'bx; #0.002 in[2] = clk; end
  always @(cmp) begin in[0] = 1'bx; #0.002 in[0] = cmp; end
  always @(rst_n) in[1] = rst_n;
  initial in = 3'b000;

  always #(TCLK / 2) clk = ~clk;

  always @(negedge clk)
    if (strobe === 1'b1) cmp <= ((chop ? -1.0 : 1.0) * ($itor(d) - 28.0)) > 0.0;

  always @(posedge clk) if (rst_n) clk_edges = clk_edges + 1;
  always @(posedge dut.u_sar.clk) if (rst_n) logic_edges = logic_edges + 1;
  always @(posedge done) if (done_edge < 0) done_edge = clk_edges;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL t=%0t: %s", $time, what);
  endtask

  initial begin
    #(3 * TCLK + 7);
    if (d !== 6'd32 || done !== 1'b0) fail("reset values");
    rst_n = 1'b1;
    wait (done === 1'b1);
    #1;
    if (done_edge != 2 + 12 * dut.u_sar.SETTLE + 2 * dut.u_sar.LEAD)
      fail($sformatf("done at clock edge %0d after release", done_edge));
    if (d !== 6'd28) fail($sformatf("code %0d, want 28", d));
    repeat (10) @(posedge clk);
    #1;
    if (logic_edges != clk_edges)
      fail($sformatf("%0d logic edges on %0d clock edges", logic_edges, clk_edges));
    // an unknown rst_n holds the reset
    in[1] = 1'bx;
    #1;
    if (d !== 6'd32 || done !== 1'b0 || strobe !== 1'b0 || chop !== 1'b0)
      fail("unknown rst_n did not hold the reset");
    repeat (10) @(posedge clk);
    #1;
    if (d !== 6'd32 || done !== 1'b0) fail("state moved under an unknown rst_n");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100_000;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
