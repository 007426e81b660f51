// sar_cal for ngspice's d_cosim

`timescale 1ps / 1ps

// d_cosim takes one input and one output vector, most significant bit first:
//   in  = [clk rst_n cmp], out = [d5n d4 d3 d2 d1 d0 done strobe chop]
// The time unit of 1 ps sets d_cosim's time step.
module sar_cal_cosim (
  input  wire [2:0] in,
  output wire [8:0] out
);

  wire [5:0] d;
  // Only a clean 1 reads as 1: Verilog takes 0->x and x->1 each as a posedge, so an
  // input passing through x would clock the flops twice; an unknown rst_n holds the reset.
  wire       clk   = (in[2] === 1'b1);
  wire       rst_n = (in[1] === 1'b1);
  wire       cmp   = (in[0] === 1'b1);

  // d5 leaves inverted: d_cosim's outputs read 0 until its first evaluation, after the
  // operating point, so all-zero outputs give code 32, the reset code (sar_io inverts it back)
  assign out[8]   = ~d[5];
  assign out[7:3] = d[4:0];

  sar_cal u_sar (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .d     (d),
    .done  (out[2]),
    .strobe(out[1]),
    .chop  (out[0])
  );

endmodule
