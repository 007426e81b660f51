* whole: the filter from reset, calibration, then filtering
* done at the 58th reference edge (1.45 us); clk2x from 50 ns before; window 1/3 us
.param t_rst=20n t_ck=1.4u t_stop=1.85u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/spice/npath_filter.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tones.sp
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

Vdd vdd 0 {vdd}
xdut rfp rfn clk2x clkref rst_n done iref vdd 0 npath_filter
xfx ep en rfp rfn lp ln tlp tln clk2x clkref iref fixture t_ck={t_ck}
* reset: low from the start, released at t_rst through a 1 kohm driver with a 100 ps edge
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k

xtn ep en tones

* Sparse 1.3, not KLU: with KLU the operating point failed at the cold corners and in
* mismatch draws (doc/failures.md 41); KLU ran about 1.2x faster with the phases on
* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
.options method=gear reltol=1e-3 rshunt=1e12
* line_pre's foot node: without it the operating point failed at the cold corners (singular
* matrix there, doc/failures.md 31, 33, 41); it sits at 0 V while done is low
.nodeset v(xdut.xana.xpre.f)=0
.save v(done) v(lp) v(ln) v(tlp) v(tln) i(vdd) v(rfp) v(rfn) v(xdut.xana.vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.sclk) v(xdut.strobe)
+ v(vdd) v(xdut.xana.vdd_ph) v(xdut.xana.vdd_cal) v(xdut.vdd_lg)
.csparam f0c={f0}
.csparam vddc={vdd}
.csparam t_rstc={t_rst}
.csparam t_ckc={t_ck}
.csparam t_stopc={t_stop}
* max step 0.2 ns: the phases' edges set the step once they run; before done a
* 50 ps cap only added 19,000 quiet points (offset within 0.002 MHz of it at tt)
.tran 20p {t_stop} 0 200p

.control
set num_threads=1
* XSPICE would force trtol = 1 (7x shorter steps); 7 is ngspice's own default
set xtrtol=7
run
rusage totiter cputime
let vout = v(lp) - v(ln)
let vthru = v(tlp) - v(tln)
let ivdd = -i(vdd)
let vrfp = v(rfp)
let vrfn = v(rfn)
let vcm = v(xdut.xana.vcm)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
let sclk = v(xdut.sclk)
let strobe = v(xdut.strobe)
let i_phase_gen = (v(vdd) - v(xdut.xana.vdd_ph))/0.5
let i_bias_cal = (v(vdd) - v(xdut.xana.vdd_cal))/0.5
let i_logic = (v(vdd) - v(xdut.vdd_lg))/0.5
* the core on vdd itself: the rest of the supply current
let i_core = ivdd - i_phase_gen - i_bias_cal - i_logic
set wr_vecnames
set wr_singlescale
wrdata whole.txt v(done) vout vthru ivdd vrfp vrfn vcm d0 d1 d2 d3 d4 d5 sclk strobe i_phase_gen i_core i_bias_cal i_logic
echo "f0 $&f0c" > whole.par
echo "vdd $&vddc" >> whole.par
echo "t_rst $&t_rstc" >> whole.par
echo "t_ck $&t_ckc" >> whole.par
echo "t_stop $&t_stopc" >> whole.par
.endc
.end
