* startup: every bias, CM loop and line from a supply ramp 0 -> vdd in 1 us
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/benches/fixture.sp
.param t_pre=0.2u t_ramp=1u t_stop=3.2u
* clk2x never arrives here; f0 only sizes its pulse
.param f0=0.9e9

.subckt rig vdd vss
Rd0 d0 vss 1k
Rd1 d1 vss 1k
Rd2 d2 vss 1k
Rd3 d3 vss 1k
Rd4 d4 vss 1k
Rd5 d5 vdd 1k
Rst strobe vss 1k
Rch chop vss 1k
Rdn done vss 1k
xana rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd vss npath_analog
xfx vss vss rfp rfn lp ln tlp tln clk2x clkref iref fixture t_ck=1
.ends rig

* empty: supply off until the ramp; charged: a brown-out from vdd leaves charge behind
* (.ic cannot charge a cap_cmim, whose charge sits behind a resistor inside the kit cell)
Vde vdde 0 pwl(0 0 {t_pre} 0 {t_pre+t_ramp} {vdd})
xe vdde 0 rig
Vdc vddc 0 pwl(0 {vdd} 20n 0 {t_pre} 0 {t_pre+t_ramp} {vdd})
xc vddc 0 rig

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
* Sparse 1.3, not KLU: KLU's operating point failed at the slow and fast corners (doc/failures.md 41)
.options method=gear reltol=1e-3 rshunt=1e12
* line_pre's foot node in the charged rig: without it the operating point failed at
* slow_cold (singular matrix there) on the extracted core
.nodeset v(xc.xana.xpre.f)=0
.save v(xe.xana.vtail) v(xe.xana.vcm) v(xe.xana.xcore.vctl) v(xe.xana.xcal.vctlr)
+ v(xe.xana.xcore.b1) v(xe.xana.xcore.b2) v(xe.xana.xcore.b3) v(xe.xana.xcore.b4)
+ v(xe.rfp) v(xe.rfn) v(xe.xana.xdac.vbn) v(xe.xana.xdac.vbp)
+ v(xc.xana.vtail) v(xc.xana.vcm) v(xc.xana.xcore.vctl) v(xc.xana.xcal.vctlr)
+ v(xc.xana.xcore.b1) v(xc.xana.xcore.b2) v(xc.xana.xcore.b3) v(xc.xana.xcore.b4)
+ v(xc.rfp) v(xc.rfn) v(xc.xana.xdac.vbn) v(xc.xana.xdac.vbp)
.csparam t_ramp_end={t_pre+t_ramp}
.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
run
rusage totiter cputime
set wr_vecnames
set wr_singlescale
let vtail = v(xe.xana.vtail)
let vcm = v(xe.xana.vcm)
let vctl = v(xe.xana.xcore.vctl)
let bcm = (v(xe.xana.xcore.b1) + v(xe.xana.xcore.b2) + v(xe.xana.xcore.b3) + v(xe.xana.xcore.b4))/4
let vctlr = v(xe.xana.xcal.vctlr)
let vrfp = v(xe.rfp)
let vrfn = v(xe.rfn)
let vbn = v(xe.xana.xdac.vbn)
let vbp = v(xe.xana.xdac.vbp)
wrdata startup_empty.txt vtail vcm vctl bcm vctlr vrfp vrfn vbn vbp
let vtail = v(xc.xana.vtail)
let vcm = v(xc.xana.vcm)
let vctl = v(xc.xana.xcore.vctl)
let bcm = (v(xc.xana.xcore.b1) + v(xc.xana.xcore.b2) + v(xc.xana.xcore.b3) + v(xc.xana.xcore.b4))/4
let vctlr = v(xc.xana.xcal.vctlr)
let vrfp = v(xc.rfp)
let vrfn = v(xc.rfn)
let vbn = v(xc.xana.xdac.vbn)
let vbp = v(xc.xana.xdac.vbp)
wrdata startup_charged.txt vtail vcm vctl bcm vctlr vrfp vrfn vbn vbp
echo "t_ramp_end $&t_ramp_end" > startup.par
.endc
.end
