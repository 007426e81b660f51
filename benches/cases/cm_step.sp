* cm_step: a common-mode step on the source while the filter runs
* 50 mV of common mode onto both EMFs at t_s
.param t_en=5n t_s=0.2u t_stop=1.2u
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tones.sp
.include $ROOT/benches/held.sp

Vdd vdd 0 {vdd}
xana rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd 0 npath_analog
xfx ep en rfp rfn lp ln tlp tln clk2x clkref iref fixture
xtn tp tn tones
xhd d0 d1 d2 d3 d4 d5 strobe chop done vdd 0 held t_en={t_en}
Bsp ep 0 V = v(tp) + 50m*min(max((time-{t_s})/1n, 0), 1)
Bsn en 0 V = v(tn) + 50m*min(max((time-{t_s})/1n, 0), 1)

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
.options method=gear reltol=1e-3 klu rshunt=1e12
.save v(rfp) v(rfn) v(xana.vcm)
.csparam t_sc={t_s}
.tran 20p {t_stop} 0 50p

.control
set num_threads=1
run
let vcml = (v(rfp) + v(rfn))/2
let vcm = v(xana.vcm)
set wr_vecnames
set wr_singlescale
wrdata cm_step.txt vcml vcm
echo "t_step $&t_sc" > cm_step.par
.endc
.end
