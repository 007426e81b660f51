* no_clkref: clkref held low, clk2x running
* without clkref the logic sees no edge: done and the phases must stay low
.param t_rst=20n t_stop=1u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/spice/npath_filter.spice
.include $ROOT/benches/fixture.sp
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

Vdd vdd 0 {vdd}
xdut rfp rfn clk2x clkref rst_n done iref vdd 0 npath_filter
xfx 0 0 rfp rfn lp ln tlp tln clk2x clkref iref fixture t_ref=1
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
.options method=gear reltol=1e-3 klu rshunt=1e12
.save v(done) v(clk2x) v(xdut.xana.xcore.g1) v(xdut.xana.xcore.g2) v(xdut.xana.xcore.g3)
+ v(xdut.xana.xcore.g4)
.tran 20p {t_stop} 0 200p

.control
set num_threads=1
set xtrtol=7
run
meas tran done_max_v max v(done)
meas tran clk2x_max_v max v(clk2x)
meas tran g1m max v(xdut.xana.xcore.g1)
meas tran g2m max v(xdut.xana.xcore.g2)
meas tran g3m max v(xdut.xana.xcore.g3)
meas tran g4m max v(xdut.xana.xcore.g4)
* larger of two: (a + b + |a - b|)/2
let g12 = (g1m + g2m + abs(g1m - g2m))/2
let g34 = (g3m + g4m + abs(g3m - g4m))/2
let gmax = (g12 + g34 + abs(g12 - g34))/2
echo "gate_max_v = $&gmax"
.endc
.end
