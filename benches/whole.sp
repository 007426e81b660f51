* whole: npath_filter from reset at f0: calibration, 0.1 us settling, then the tone window.
* Fixture (architecture): 50 ohm per side through 1 nF; the LNA gate input per side (20 pF
* coupling, 5 kohm to its bias, 0.3 pF on the line); clk2x and clkref through 50 ohm with
* 30 ps edges; iref 10 uA with 1 Mohm beside it. A thru arm (same source and LNA load, no
* filter) gives the insertion loss reference in the same transient.
* Tones: 2.5 mV peak per side (5 mV differential EMF) at f0 + 2k MHz, k = -9..-1, and at
* f0 - 60 MHz, on for the whole run; no tone at f0 itself, where the cells' DC offsets land
* after the mixing, nor on another tone's image. The window is the last 0.5 us.
* Writes whole.txt and whole.par for meas.whole, which prints done_us, offset_mhz,
* insertion_loss_db, atten_60mhz_db, power_mw, code, rf_dc_mv and power by block.
* t_stop: the search counts reference cycles, so done comes 1.2 to 1.25 us after reset at
* 40 MHz (48 to 50 edges; seen at slow_cold, fast_cold and slow_hot; at tt it came
* earlier, docs/failures.md entry 9); the tone window starts at 1.4 us, 0.13 us after done
.param t_rst=20n t_stop=1.9u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_filter.spice
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

Vdd vdd 0 {vdd}
xdut rfp rfn clk2x clkref rst_n done iref vdd 0 npath_filter

* clocks through 50 ohm, 30 ps edges
Vck2 ck2s 0 pulse(0 {vdd} 0.2n 30p 30p {0.25/f0-30p} {0.5/f0})
Rck2 ck2s clk2x 50
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
* reset: low from the start, released at t_rst through a 1 kohm driver with a 100 ps edge
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k
* iref: 10 uA with 1 Mohm beside it
Iref 0 iref 10u
Rir iref 0 1meg

* tone EMF, per side
Bep ep 0 V = 2.5m*(
+ sin(2*pi*({f0}+(-18e6))*time+28.2743) +
+ sin(2*pi*({f0}+(-16e6))*time+22.3402) +
+ sin(2*pi*({f0}+(-14e6))*time+17.1042) +
+ sin(2*pi*({f0}+(-12e6))*time+12.5664) +
+ sin(2*pi*({f0}+(-10e6))*time+8.7266) +
+ sin(2*pi*({f0}+(-8e6))*time+5.5851) +
+ sin(2*pi*({f0}+(-6e6))*time+3.1416) +
+ sin(2*pi*({f0}+(-4e6))*time+1.3963) +
+ sin(2*pi*({f0}+(-2e6))*time+0.3491) +
+ sin(2*pi*({f0}-60e6)*time))
Ben en 0 V = -v(ep)
* filter arm
Rsp ep sp 50
Csp sp rfp 1n
Rsn en sn 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp 0 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln 0 5k
* thru arm: same source and LNA load, no filter
Rtp ep tsp 50
Ctp tsp tp 1n
Rtn en tsn 50
Ctn tsn tn 1n
Ctgp tp 0 0.3p
Ctcp tp tlp 20p
Rtlp tlp 0 5k
Ctgn tn 0 0.3p
Ctcn tn tln 20p
Rtln tln 0 5k
* the thru arm's line has no DC path through its capacitors: 1 Gohm sets its level
Rtdp tp 0 1g
Rtdn tn 0 1g

* KLU: about 1.2x faster than Sparse 1.3 in a 0.1 us run of filter_core with its phases on
.options method=gear reltol=1e-3 klu
.save v(done) v(lp) v(ln) v(tlp) v(tln) i(vdd) v(rfp) v(rfn) v(xdut.vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(vdd)
+ v(xdut.vdd_ph) v(xdut.vdd_cal) v(xdut.vdd_lg) v(xdut.xcore.vdd_drv) v(xdut.xcore.vdd_sc)
.csparam f0c={f0}
.csparam vddc={vdd}
.tran 20p 1.9u 0 50p

.control
set num_threads=1
* XSPICE would force trtol = 1 (7x shorter steps); 7 is ngspice's own default
set xtrtol=7
run
let vout = v(lp) - v(ln)
let vthru = v(tlp) - v(tln)
let ivdd = -i(vdd)
let vrfp = v(rfp)
let vrfn = v(rfn)
let vcm = v(xdut.vcm)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
let i_phase_gen = (v(vdd) - v(xdut.vdd_ph))/0.5
let i_drivers = (v(vdd) - v(xdut.xcore.vdd_drv))/0.5
let i_shift_cmfb = (v(vdd) - v(xdut.xcore.vdd_sc))/0.5
let i_bias_cal = (v(vdd) - v(xdut.vdd_cal))/0.5
let i_logic = (v(vdd) - v(xdut.vdd_lg))/0.5
set wr_vecnames
set wr_singlescale
wrdata whole.txt v(done) vout vthru ivdd vrfp vrfn vcm d0 d1 d2 d3 d4 d5 i_phase_gen i_drivers i_shift_cmfb i_bias_cal i_logic
echo "f0 $&f0c" > whole.par
echo "vdd $&vddc" >> whole.par
echo "t_rst 20e-9" >> whole.par
echo "t_stop 1.9e-6" >> whole.par
.endc
.end
