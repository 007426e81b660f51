* npath_analog: the filter's analog blocks
* Everything of npath_filter but the SAR logic: the DAC code, done, strobe and chop come
* in as analog nodes, so a bench may drive them through kit buffers instead of sar_io.
* Supply straps (estimated wire resistance, 0.5 ohm each) give the small blocks their own
* rails, so a bench reads each one's current from its strap's drop; filter_core sits on
* vdd itself, since a strap shared by the drivers' edges and the shift cells moved the b
* nodes' common mode by several mV.
.subckt npath_analog rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd vss
rsph   vdd vdd_ph   0.5
rscal  vdd vdd_cal  0.5
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd_cal vss bias_dac
xcal vtail vcm clkref strobe chop cmp vdd_cal vss cal_loop
xpre rfp rfn done vdd_cal vss line_pre
xgen clk2x done p1 p2 p3 p4 vdd_ph vss phase_gen
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd vss filter_core
* wire estimates: vtail and vcm run from the bias to the core and the replica (about 1 mm)
cwt vtail vss 150f
cwv vcm vss 150f
.ends npath_analog
