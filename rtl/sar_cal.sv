// sar_cal: start-up calibration of the shift cells' G_m.
//
// Two 6-bit successive-approximation searches of the bias DAC code d against the
// comparator of the calibration loop (cal_loop), the first with chop = 0, the second
// with chop = 1, and the rounded mean of the two codes kept.
//
// cmp = 1: the replica is stronger than the switched-capacitor resistor (outp > outn).
// A higher code gives more tail current and more replica G_m, so with chop = 0 a
// 1 clears the bit under trial. chop = 1 swaps only the test polarity in the analog loop,
// not the comparator inputs, so the logic then inverts cmp. An offset of the comparator
// or the replica moves the two codes in opposite directions and the mean cancels it.
//
// Timing, per bit, SETTLE clk cycles: the trial code is applied at a clk edge, strobe
// is high in the last cycle, the comparator fires on clkref's rising edge inside that
// cycle (clk is clkref inverted) and its SR latch holds cmp, and the next clk edge
// decides the bit and applies the next trial. The first trial of each search (code 32)
// gets LEAD more cycles: after reset the bias and the replica start from anywhere, and
// after the first search chop reverses the replica's output (about 90 mV differential),
// which the loop takes down by a factor 0.42 a cycle; 8 cycles leave under 0.5 LSB.
//   2 searches x (6 bits x SETTLE (4) + LEAD (4)) = 56 cycles = 1.4 us at 40 MHz; done
//   is set at the 58th clk edge after rst_n rises (2 synchroniser edges + 56).
//
// Reset: rst_n clears every flop at once (asynchronous assert) and the search starts
// two clk edges after it rises (two-flop release). Reset values: d = 32, done = 0,
// strobe = 0, chop = 0. After done the state is held by an enable; clk keeps running
// and no clock is gated, so a later reset restarts the calibration.

`timescale 1ns / 1ps

module sar_cal #(
  parameter int SETTLE = 4,  // clk cycles a bit, strobe in the last; >= 2
  parameter int LEAD   = 4   // extra cycles before each search's first comparison
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] d,
  output logic       done,
  output logic       strobe,
  output logic       chop
);

  localparam int CW = (SETTLE + LEAD > 2) ? $clog2(SETTLE + LEAD) : 1;
  localparam logic [CW-1:0] CNT_BIT   = CW'(SETTLE - 1);
  localparam logic [CW-1:0] CNT_FIRST = CW'(SETTLE - 1 + LEAD);

  // Reset release synchroniser.
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  logic [5:0]    mask;    // one-hot: the bit under trial
  logic [5:0]    code_a;  // result of the first search
  logic [CW-1:0] cnt;     // cycles left before the decision

  wire           run      = sync[1] & ~done;          // enable; frozen once done
  wire           clear    = cmp ^ chop;               // 1: trial code too high
  wire [5:0]     kept     = clear ? (d & ~mask) : d;  // code with this bit decided
  wire [CW-1:0]  cnt_next = (cnt == '0) ? CNT_BIT : cnt - 1'b1;
  wire [6:0]     sum      = {1'b0, code_a} + {1'b0, kept} + 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d      <= 6'd32;
      mask   <= 6'b100000;
      code_a <= 6'd0;
      cnt    <= CNT_FIRST;
      done   <= 1'b0;
      strobe <= 1'b0;
      chop   <= 1'b0;
    end else if (run) begin
      cnt    <= cnt_next;
      strobe <= (cnt_next == '0);
      if (cnt == '0) begin
        if (!mask[0]) begin               // next bit of this search
          d    <= kept | (mask >> 1);
          mask <= mask >> 1;
        end else if (!chop) begin         // first search ends: second one from 32
          code_a <= kept;
          d      <= 6'd32;
          mask   <= 6'b100000;
          chop   <= 1'b1;
          cnt    <= CNT_FIRST;
        end else begin                    // second search ends: rounded mean
          d      <= sum[6:1];
          done   <= 1'b1;
          chop   <= 1'b0;
          strobe <= 1'b0;
        end
      end
    end
  end

endmodule
