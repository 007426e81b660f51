* npath_filter: the IP, a differential 4-path channel-select filter whose passband lies
* 5.0 MHz below the clock-set centre f0 (clk2x = 2 f0), calibrated at start-up against a
* switched-capacitor resistor on the 40 MHz reference clkref.
*   rst_n -> sar_cal (Icarus in d_cosim, sar_io) -> d[5:0] -> bias_dac -> vtail
*   clkref -> cal_loop -> cmp -> sar_cal; done -> phase_gen en -> p1..p4 -> filter_core
* sar_cal is clocked by clkref inverted (kit inverter): it applies a trial code at clkref's
* falling edge, and the comparator fires at the next rising edge while strobe is high.
* Supply straps (estimated wire resistance, 0.5 ohm each) give each block its own rail:
*   vdd_ph phase_gen, vdd_cal bias_dac + cal_loop, vdd_lg sar_io and its clock inverter;
*   filter_core splits its own rail into drivers and shift cells.
* The including deck defines the d_cosim model sar_vl (see spice/sar_io.spice).
* Ports: rfp rfn clk2x clkref rst_n done iref vdd vss
.subckt npath_filter rfp rfn clk2x clkref rst_n done iref vdd vss
rsph  vdd vdd_ph  0.5
rscal vdd vdd_cal 0.5
rslg  vdd vdd_lg  0.5
xick sclk clkref vdd_lg vss sg13g2_inv_1
xsar sclk rst_n cmp d0 d1 d2 d3 d4 d5 done strobe chop vdd_lg vss sar_io
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd_cal vss bias_dac
xcal vtail vcm clkref strobe chop cmp vdd_cal vss cal_loop
xgen clk2x done p1 p2 p3 p4 vdd_ph vss phase_gen
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd vss filter_core
* wire estimates: vtail and vcm run from the bias to the core and the replica (about 1 mm)
cwt vtail vss 150f
cwv vcm vss 150f
.ends npath_filter
