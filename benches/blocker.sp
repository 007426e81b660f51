* blocker: compression of the passband tone by a -5 dBm blocker at f0 + 80 MHz
* done at 1.45 us, clk2x from 1.4 us; 0.2 us windows before and 50 ns after t_b
.param t_rst=20n t_ck=1.4u t_b=1.72u t_stop=1.97u
* blocker EMF a side (0.25 V: -5 dBm); make compression sweeps it
.param v_b=0.25
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/spice/npath_filter.spice
.include $ROOT/benches/fixture.sp
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

Vdd vdd 0 {vdd}
xdut rfp rfn clk2x clkref rst_n done iref vdd 0 npath_filter
xfx ep en rfp rfn lp ln tlp tln clk2x clkref iref fixture t_ck={t_ck}
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k
* EMF per side: 2.5 mV tone at f0 - 5 MHz; the blocker v_b ramped in over 10 ns
Bep ep 0 V = 2.5m*sin(2*pi*({f0}-5e6)*time)
+ + {v_b}*min(max((time-{t_b})/10e-9, 0), 1)*sin(2*pi*({f0}+80e6)*(time-{t_b}))
Ben en 0 V = -v(ep)

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
* Sparse 1.3, not KLU: KLU's operating point failed at the cold corners (doc/failures.md 41)
.options method=gear reltol=1e-3 rshunt=1e12
* line_pre's foot node: without it the operating point failed at the cold corners (singular
* matrix there, doc/failures.md 31, 33, 41); it sits at 0 V while done is low
.nodeset v(xdut.xana.xpre.f)=0
.save v(done) v(lp) v(ln) v(rfp) v(rfn) v(xdut.xana.vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.csparam f0c={f0}
.csparam vddc={vdd}
.csparam t_rstc={t_rst}
.csparam t_ckc={t_ck}
.csparam t_bc={t_b}
.csparam v_bc={v_b}
.csparam t_stopc={t_stop}
* max step 0.1 ns: the phases' edges set the step once they run; with 0.2 ns the
* calibration stopped at slow_hot on a timestep too small (1.04 us, extracted core)
.tran 20p {t_stop} 0 100p

.control
set num_threads=1
set xtrtol=7
run
rusage totiter cputime
let vout = v(lp) - v(ln)
let vrfp = v(rfp)
let vrfn = v(rfn)
let vcm = v(xdut.xana.vcm)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
set wr_vecnames
set wr_singlescale
wrdata blocker.txt v(done) vout vrfp vrfn vcm d0 d1 d2 d3 d4 d5
let fsig = f0c - 5e6
echo "f0 $&f0c" > blocker.par
echo "vdd $&vddc" >> blocker.par
echo "f_sig $&fsig" >> blocker.par
echo "t_rst $&t_rstc" >> blocker.par
echo "t_ck $&t_ckc" >> blocker.par
echo "t_b $&t_bc" >> blocker.par
echo "v_b $&v_bc" >> blocker.par
echo "t_stop $&t_stopc" >> blocker.par
echo "window 0.2e-6" >> blocker.par
.endc
.end
