* core: filter_core alone, phases from kit buffers, ten tones
* the record holds the tone window alone: 1/3 us from t_set
.param t_set=65n t_stop={t_set + 1u/3}
.include $ROOT/spice/filter_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tones.sp

Vdd vdd 0 {vdd}
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd 0 filter_core
xrf ep en rfp rfn lp ln tlp tln rf_fixture
xtn ep en tones

* phases: 25 % pulses at f0, p_k from k quarter periods, 30 ps edges from 50 ohm, each
* through a kit buffer. buf_4 gives the drivers' gates the windows that phase_gen's NORs
* give (at 0.9 V, tt: 25.5 % against 25.1 to 25.6 %; every corner within phase_gen's
* I-Q spread); buf_2's 25.5 % pulses widen to 26.6 % there, and the overlap costs 1 dB
.param tq={0.25/f0} tr=30p
Vs1 s1 0 pulse(0 {vdd} {1*tq} {tr} {tr} {tq-tr} {4*tq})
Vs2 s2 0 pulse(0 {vdd} {2*tq} {tr} {tr} {tq-tr} {4*tq})
Vs3 s3 0 pulse(0 {vdd} {3*tq} {tr} {tr} {tq-tr} {4*tq})
Vs4 s4 0 pulse(0 {vdd} {4*tq} {tr} {tr} {tq-tr} {4*tq})
Rs1 s1 a1 50
Rs2 s2 a2 50
Rs3 s3 a3 50
Rs4 s4 a4 50
xb1 p1 a1 vdd 0 sg13g2_buf_4
xb2 p2 a2 vdd 0 sg13g2_buf_4
xb3 p3 a3 vdd 0 sg13g2_buf_4
xb4 p4 a4 vdd 0 sg13g2_buf_4

* vtail: bias_dac's diode MD fed with I_tail(28) = I_u (28 + 11). I_u = I_B/4 (MN2 holds
* 4 units); I_B is bias_dac's figure at tt, 6.7 uA, so I_u = 1.67 uA and I_tail = 65 uA
.param code=28 i_u=1.67u
XMD vtail vtail vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
Itail vtail 0 {i_u*(code + 11)}
* wire estimates: the DAC's strap and the line to the core, 150 fF each
Cwt vtail 0 300f

* vcm: vdd/4 through the divider's Thevenin resistance (30 kohm over 10 kohm), its
* decoupling (bias_dac's 2 PMOS capacitors, gate at vcm) and the line's wire estimate
Vcm vcms 0 {vdd/4}
Rcm vcms vcm 7.5k
XCV1 vdd vcm vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
XCV2 vdd vcm vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
Cwv vcm 0 150f

* the lines' DC: line_pre holds them at vdd/4 until the phases run; 1 Mohm does here.
* Without it the switches' leakage alone sets them at the operating point (tt: 72 mV
* below the b nodes, a recharge of the 1 nF couplings into the window; slow_cold: none)
Rdp rfp vcms 1meg
Rdn rfn vcms 1meg

* rshunt: 1 pA per volt at every node. The compensation nodes cp and cn see only the off
* switches' leakage while the phases are low: without it slow_cold's operating point came
* only from the transient fallback (extracted core; singular at cp), as in open_loop
.options klu rshunt=1e12
.save v(lp) v(ln) v(tlp) v(tln) v(rfp) v(rfn) v(vcm)
+ v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4)
.csparam f0c={f0}
.csparam vddc={vdd}
.csparam t_stopc={t_stop}
.tran 20p {t_stop} {t_set-1n} 50p

.control
set num_threads=1
run
rusage time totiter
let vout = v(lp) - v(ln)
let vthru = v(tlp) - v(tln)
let vrfp = v(rfp)
let vrfn = v(rfn)
let b13 = v(xcore.b1) - v(xcore.b3)
let b24 = v(xcore.b2) - v(xcore.b4)
set wr_vecnames
set wr_singlescale
wrdata core.txt vout vthru vrfp vrfn v(vcm) b13 b24
echo "f0 $&f0c" > core.par
echo "vdd $&vddc" >> core.par
echo "t_stop $&t_stopc" >> core.par
.endc
.end
