* open_loop: the filter with the DAC held at a code, phases on
* the code (32 unless set) held by kit buffers, done at t_en; window 1/3 us from 65 ns later
.param t_en=5n t_stop=0.4034u code=32
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tones.sp
.include $ROOT/benches/held.sp

Vdd vdd 0 {vdd}
xana rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd 0 npath_analog
xfx ep en rfp rfn lp ln tlp tln clk2x clkref iref fixture
xtn ep en tones
xhd d0 d1 d2 d3 d4 d5 strobe chop done vdd 0 held t_en={t_en} code={code}

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
* Sparse 1.3, not KLU: KLU's operating point failed at the slow and fast corners (doc/failures.md 41)
.options method=gear reltol=1e-3 rshunt=1e12
* line_pre's foot node: without it the operating point failed at slow_cold, code 61
* (singular matrix there), as in the startup deck
.nodeset v(xana.xpre.f)=0
.save v(lp) v(ln) v(tlp) v(tln) v(rfp) v(rfn) v(xana.vcm)
+ v(xana.xcore.b1) v(xana.xcore.b2) v(xana.xcore.b3) v(xana.xcore.b4)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.csparam f0c={f0}
.csparam vddc={vdd}
.csparam t_stopc={t_stop}
.tran 20p {t_stop} 0 50p

.control
set num_threads=1
run
rusage totiter cputime
let vout = v(lp) - v(ln)
let vthru = v(tlp) - v(tln)
let vrfp = v(rfp)
let vrfn = v(rfn)
let vcm = v(xana.vcm)
let b13 = v(xana.xcore.b1) - v(xana.xcore.b3)
let b24 = v(xana.xcore.b2) - v(xana.xcore.b4)
let cm13 = (v(xana.xcore.b1) + v(xana.xcore.b3)) / 2
let cm24 = (v(xana.xcore.b2) + v(xana.xcore.b4)) / 2
set wr_vecnames
set wr_singlescale
wrdata open_loop.txt vout vthru vrfp vrfn vcm b13 b24 cm13 cm24 v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
echo "f0 $&f0c" > open_loop.par
echo "vdd $&vddc" >> open_loop.par
echo "t_stop $&t_stopc" >> open_loop.par
.endc
.end
