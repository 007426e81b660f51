// sar_cal_cosim: sar_cal with one input vector and one output vector, the form that
// ngspice's d_cosim loads (it reorders separate ports). d_cosim maps its port lists
// most significant bit first:
//   inputs  [clk rst_n cmp]                      -> in[2] in[1] in[0]
//   outputs [d5n d4 d3 d2 d1 d0 done strobe chop] <- out[8] ... out[0]
// The MSB leaves inverted (d5n) and sar_io turns it back with a kit inverter: d_cosim's
// outputs read 0 until its first evaluation, which ngspice's operating point comes
// before, so all-zero outputs then give code 32, the reset code, with done, strobe and
// chop low: the analog part starts settled in the reset state.
// The time unit and precision of 1 ps set d_cosim's time step.
// Inputs: only a clean 1 reads as 1. An unknown or floating input reads 0, so a bridge
// that passes through x on its way from 0 to 1 gives the flops one posedge, not two
// (0->x and x->1 are each a posedge), and an unknown rst_n holds the reset.

`timescale 1ps / 1ps

module sar_cal_cosim (
  input  wire [2:0] in,
  output wire [8:0] out
);

  wire [5:0] d;
  wire       clk   = (in[2] === 1'b1);
  wire       rst_n = (in[1] === 1'b1);
  wire       cmp   = (in[0] === 1'b1);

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
