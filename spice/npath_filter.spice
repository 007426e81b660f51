* npath_filter: the IP
* sar_cal runs on clkref inverted: it applies a trial code at clkref's falling edge, and
* the comparator fires at the next rising edge while strobe is high.
* The including deck defines the d_cosim model sar_vl (spice/sar_io.spice).
.subckt npath_filter rfp rfn clk2x clkref rst_n done iref vdd vss
rslg vdd vdd_lg 0.5
xick sclk clkref vdd_lg vss sg13g2_inv_1
xsar sclk rst_n cmp d0 d1 d2 d3 d4 d5 done strobe chop vdd_lg vss sar_io
xana rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd vss npath_analog
.ends npath_filter
