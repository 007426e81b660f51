* Code held across the temperature range
.param code_cold=57 code_hot=55
* At slow_hot the DAC holds the code the cal bench finds at slow_cold, at slow_cold the one
* it finds at slow_hot (cal bench, schematic). Measured by meas.open_loop.
.param t_en=5n t_stop=0.4034u
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tones.sp

* the logic's outputs held by kit buffers as sar_io drives them: strobe and chop low,
* done from t_en; each bit from a rail through 1 kohm, picked by the bench's temperature
.subckt frozen d0 d1 d2 d3 d4 d5 strobe chop done vdd vss params: t_en=5n
Bc ci vss V = temper > 0 ? {code_cold} : {code_hot}
Bs0 s0 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/1) - 2*floor((v(ci, vss) + 0.5)/2))
Bs1 s1 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/2) - 2*floor((v(ci, vss) + 0.5)/4))
Bs2 s2 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/4) - 2*floor((v(ci, vss) + 0.5)/8))
Bs3 s3 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/8) - 2*floor((v(ci, vss) + 0.5)/16))
Bs4 s4 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/16) - 2*floor((v(ci, vss) + 0.5)/32))
Bs5 s5 vss V = v(vdd, vss)*(floor((v(ci, vss) + 0.5)/32) - 2*floor((v(ci, vss) + 0.5)/64))
R0 s0 t0 1k
R1 s1 t1 1k
R2 s2 t2 1k
R3 s3 t3 1k
R4 s4 t4 1k
R5 s5 t5 1k
Rlo tlo vss 1k
xb0 d0 t0 vdd vss sg13g2_buf_1
xb1 d1 t1 vdd vss sg13g2_buf_1
xb2 d2 t2 vdd vss sg13g2_buf_1
xb3 d3 t3 vdd vss sg13g2_buf_1
xb4 d4 t4 vdd vss sg13g2_buf_1
xb5 d5 t5 vdd vss sg13g2_buf_1
xbs strobe tlo vdd vss sg13g2_buf_1
xbc chop tlo vdd vss sg13g2_buf_1
Ven ens vss pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en_in 50
xbd done en_in vdd vss sg13g2_buf_1
.ends frozen

Vdd vdd 0 {vdd}
xana rfp rfn clk2x clkref d0 d1 d2 d3 d4 d5 done strobe chop cmp iref vdd 0 npath_analog
xfx ep en rfp rfn lp ln tlp tln clk2x clkref iref fixture
xtn ep en tones
xhd d0 d1 d2 d3 d4 d5 strobe chop done vdd 0 frozen t_en={t_en}

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
.options method=gear reltol=1e-3 klu rshunt=1e12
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
set wr_vecnames
set wr_singlescale
wrdata open_loop.txt vout vthru vrfp vrfn vcm b13 b24 v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
echo "f0 $&f0c" > open_loop.par
echo "vdd $&vddc" >> open_loop.par
echo "t_stop $&t_stopc" >> open_loop.par
.endc
.end
