* startup: start-up of every bias and CM loop from a supply ramp 0 -> vdd in 1 us.
* Circuit: bias_dac at code 32 (d5 high, d0..d4 low, each through 1 kohm from the rail or
* ground) fed by iref 10 uA with 1 Mohm beside it; filter_core with p1..p4 low through
* 50 ohm (switches open) and its RF fixture (50 ohm through 1 nF per side, LNA load per
* side 20 pF, 5 kohm, 0.3 pF); cal_loop with clkref running at 40 MHz through 50 ohm with
* 30 ps edges (the reference runs from power-up), strobe and chop low through 50 ohm;
* the vtail and vcm lines (150 fF each) of npath_filter.
* Two copies in one transient, each with its own supply; both ramp 0 -> vdd from t_pre to
* t_pre + 1 us. The transient starts from the operating point (no uic):
*   empty    supply at 0 V until the ramp: every node at 0 V but iref's diode, which carries
*            its 10 uA from the start
*   charged  supply at vdd at t = 0 (every node at its working value), down to 0 V in 20 ns,
*            0 V until the ramp: a brown-out leaves the 100 pF b nodes, the cmfb
*            compensation capacitors, vcm and the replica outputs holding charge.
*            (.ic can't charge these: each cap_cmim holds its charge behind a series
*            resistor, on a node inside the kit's subcircuit.)
* Records vtail, vcm, vctl (main cmfb), bcm (mean of b1..b4), vctlr (replica cmfb) into
* startup_<case>.txt and t_ramp_end into startup.par for meas.startup (settle_us).
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.param t_pre=0.2u t_ramp=1u t_stop=3.2u

.subckt rig vdd vss
* bias: code 32
Iref vss iref 10u
Rir iref vss 1meg
Rd0 d0 vss 1k
Rd1 d1 vss 1k
Rd2 d2 vss 1k
Rd3 d3 vss 1k
Rd4 d4 vss 1k
Rd5 d5 vdd 1k
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd vss bias_dac
cwt vtail vss 150f
cwv vcm vss 150f
* filter core, phases low
Rq1 vss p1 50
Rq2 vss p2 50
Rq3 vss p3 50
Rq4 vss p4 50
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd vss filter_core
Rsp vss sp 50
Csp sp rfp 1n
Rsn vss sn 50
Csn sn rfn 1n
Cgp rfp vss 0.3p
Ccp rfp lp 20p
Rlp lp vss 5k
Cgn rfn vss 0.3p
Ccn rfn ln 20p
Rln ln vss 5k
* calibration loop: clkref at 40 MHz, strobe and chop low
Vckr ckrs vss pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
Rst vss strobe 50
Rch vss chop 50
xcal vtail vcm clkref strobe chop cmp vdd vss cal_loop
.ends rig

Vde vdde 0 pwl(0 0 {t_pre} 0 {t_pre+t_ramp} {vdd})
xe vdde 0 rig
Vdc vddc 0 pwl(0 {vdd} 20n 0 {t_pre} 0 {t_pre+t_ramp} {vdd})
xc vddc 0 rig

.options method=gear reltol=1e-3 klu
.save v(xe.vtail) v(xe.vcm) v(xe.xcore.vctl) v(xe.xcal.vctlr)
+ v(xe.xcore.b1) v(xe.xcore.b2) v(xe.xcore.b3) v(xe.xcore.b4)
+ v(xc.vtail) v(xc.vcm) v(xc.xcore.vctl) v(xc.xcal.vctlr)
+ v(xc.xcore.b1) v(xc.xcore.b2) v(xc.xcore.b3) v(xc.xcore.b4)
.csparam t_ramp_end={t_pre+t_ramp}
.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
let vtail = v(xe.vtail)
let vcm = v(xe.vcm)
let vctl = v(xe.xcore.vctl)
let bcm = (v(xe.xcore.b1) + v(xe.xcore.b2) + v(xe.xcore.b3) + v(xe.xcore.b4))/4
let vctlr = v(xe.xcal.vctlr)
wrdata startup_empty.txt vtail vcm vctl bcm vctlr
let vtail = v(xc.vtail)
let vcm = v(xc.vcm)
let vctl = v(xc.xcore.vctl)
let bcm = (v(xc.xcore.b1) + v(xc.xcore.b2) + v(xc.xcore.b3) + v(xc.xcore.b4))/4
let vctlr = v(xc.xcal.vctlr)
wrdata startup_charged.txt vtail vcm vctl bcm vctlr
echo "t_ramp_end $&t_ramp_end" > startup.par
.endc
.end
