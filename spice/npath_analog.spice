* npath_analog: the filter's analog blocks
* straps for the small blocks' currents; filter_core on vdd itself (a strap shared
* with the drivers moved the b nodes' common mode)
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
