* Calibration loop at a code
* the DAC held at code (the model's search sets it) by kit buffers, strobe and chop low:
* the comparator idles and the loop settles; its record over four periods from 0.9 us
.param code=32
.include $ROOT/spice/cal_loop.spice
.include $ROOT/benches/held.sp
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rir iref 0 1meg
xhd d0 d1 d2 d3 d4 d5 strobe chop done vdd 0 held t_en=5n code={code}
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd 0 bias_dac
cwt vtail 0 150f
cwv vcm 0 150f

* clkref through 50 ohm, 30 ps edges
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
xcal vtail vcm clkref strobe chop cmp vdd 0 cal_loop

* C_ref: first switch on, second off, plate node ramped 0.25 -> 0.35 V in 0.1 us
Vk1 k1 0 {vdd}
Vra ra 0 pwl(0 0.25 1.1u 0.25 1.2u 0.35)
xscr ra 0 k1 0 0 sc_resistor

.options method=gear reltol=1e-3 klu rshunt=1e12
.save v(xcal.hi) v(xcal.lo) v(xcal.ck1) v(xcal.ck2) v(xcal.tp) v(xcal.tn) v(xcal.fp) v(xcal.fn)
+ v(xcal.rop) v(xcal.ron) v(xcal.hp) v(xcal.hn) i(vra)
* the replica's CM loop takes about 0.6 us to recover from the clock's start
.tran 20p 1.25u 0 100p
.control
set num_threads=1
run
meas tran hi avg v(xcal.hi) from=0.9u to=1.1u
meas tran lo avg v(xcal.lo) from=0.9u to=1.1u
meas tran ir avg i(vra) from=1.12u to=1.19u
let cref = -ir/1e6
echo "v_test $&hi $&lo" > balance.txt
echo "c_ref $&cref" >> balance.txt
* what the replica, C_ref and the hold see
let ck1 = v(xcal.ck1)
let ck2 = v(xcal.ck2)
let v_rep = v(xcal.tp) - v(xcal.tn)
let v_feed = v(xcal.fp) - v(xcal.fn)
let v_out = v(xcal.rop) - v(xcal.ron)
let v_held = v(xcal.hp) - v(xcal.hn)
set wr_vecnames
set wr_singlescale
wrdata balance_loop.txt ck1 ck2 v_rep v_feed v_out v_held
.endc
.end
