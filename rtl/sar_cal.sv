// SAR calibration logic

`timescale 1ns / 1ps

// Two 6-bit searches of the DAC code, chop = 0 then chop = 1, and their rounded mean: an
// offset of the comparator or the replica moves the two codes apart and the mean cancels it.
// 2 x (6 x SETTLE + LEAD) = 56 cycles of clk (clkref inverted); done at the 58th edge
// after rst_n rises. After done the state is held by an enable; no clock is gated.
module sar_cal #(
  parameter int SETTLE = 4,  // clk cycles a bit, strobe in the last; >= 2
  // The first trial of each search waits LEAD more cycles: after reset the bias starts
  // from anywhere, and chop reverses the replica's output (about 90 mV), which the loop
  // takes down by 0.42 a cycle; 8 cycles leave under 0.5 LSB.
  parameter int LEAD   = 4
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

  // Reset: asserts at once, releases through two flops.
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  logic [5:0]    mask;    // one-hot: the bit under trial
  logic [5:0]    code_a;  // result of the first search
  logic [CW-1:0] cnt;     // cycles left before the decision

  wire           run      = sync[1] & ~done;          // enable; frozen once done
  // cmp = 1: replica stronger than the SC resistor; chop swaps only the test polarity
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
