* blocker: npath_filter calibrated from reset, a tone at f_sig = f0 - 5 MHz, then a -5 dBm
* blocker at f_bl = f0 + 80 MHz added in the same transient at t_b.
* The full calibration runs in this transient (reset released at t_rst, done about 1.2 us
* later), so the filter works at the code it calibrates to at this corner.
* Fixture (architecture): 50 ohm per side through 1 nF; the LNA gate input per side (20 pF
* coupling, 5 kohm to its bias, 0.3 pF on the line); clk2x and clkref through 50 ohm with
* 30 ps edges; iref 10 uA with 1 Mohm beside it.
* EMF per side: the tone 2.5 mV peak, on from the start; the blocker 0.25 V peak (-5 dBm
* available into 50 ohm per side), its envelope ramped up over 10 ns from t_b.
* Windows of 0.2 us hold whole periods of f_sig (179) and of f_bl (196) at f0 = 0.9 GHz:
* before [t_b - 0.2 us, t_b], starting 0.1 us or more after done; after [t_stop - 0.2 us,
* t_stop], 0.2 us after t_b. meas.blocker prints compression_db = 20 log10(A_before/A_after).
* The deck itself prints done_us, code (the DAC code at the end) and rf_dc_mv (the worst
* |mean V(rfp or rfn) - mean vcm| over the two windows), and exits 1 if calibration is not
* done 0.1 us before the first window or if rf_dc_mv reaches 10 mV.
.param t_rst=20n t_b=1.55u t_stop=1.95u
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

* EMF per side: tone at f0 - 5 MHz, blocker at f0 + 80 MHz from t_b
Bep ep 0 V = 2.5m*sin(2*pi*({f0}-5e6)*time)
+ + 0.25*min(max((time-{t_b})/10e-9, 0), 1)*sin(2*pi*({f0}+80e6)*(time-{t_b}))
Ben en 0 V = -v(ep)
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

.options method=gear reltol=1e-3 klu
.save v(done) v(lp) v(ln) v(rfp) v(rfn) v(xdut.vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.csparam f0c={f0}
.csparam vddc={vdd}
.tran 20p 1.95u 0 50p

.control
set num_threads=1
run
let vout = v(lp) - v(ln)
set wr_vecnames
set wr_singlescale
wrdata blocker.txt vout
echo "f0 $&f0c" > blocker.par
echo "vdd $&vddc" >> blocker.par
let fsig = f0c - 5e6
echo "f_sig $&fsig" >> blocker.par
echo "t_b 1.55e-6" >> blocker.par
echo "t_stop 1.95e-6" >> blocker.par
echo "window 0.2e-6" >> blocker.par
* calibration done: v(done) high from 0.1 us before the first window to the end
let half = vddc/2
meas tran done_min min v(done) from=1.25u to=1.95u
let t_done = -1
meas tran t_done when v(done)=half rise=1
let done_us = (t_done - 20e-9)*1e6
if t_done > 0
  echo "done_us = $&done_us"
end
* DAC code at the end, d0 the LSB
let n = length(time) - 1
let code = 0
let code = code + 1*(v(xdut.d0)[n] > half)
let code = code + 2*(v(xdut.d1)[n] > half)
let code = code + 4*(v(xdut.d2)[n] > half)
let code = code + 8*(v(xdut.d3)[n] > half)
let code = code + 16*(v(xdut.d4)[n] > half)
let code = code + 32*(v(xdut.d5)[n] > half)
echo "code = $&code"
* RF line DC against vcm over the two windows
meas tran rp1 avg v(rfp) from=1.35u to=1.55u
meas tran rn1 avg v(rfn) from=1.35u to=1.55u
meas tran cm1 avg v(xdut.vcm) from=1.35u to=1.55u
meas tran rp2 avg v(rfp) from=1.75u to=1.95u
meas tran rn2 avg v(rfn) from=1.75u to=1.95u
meas tran cm2 avg v(xdut.vcm) from=1.75u to=1.95u
let e1 = abs(rp1 - cm1)
let e2 = abs(rn1 - cm1)
let e3 = abs(rp2 - cm2)
let e4 = abs(rn2 - cm2)
* larger of two: (a + b + |a - b|)/2
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let rf_dc_mv = 1000*(e12 + e34 + abs(e12 - e34))/2
echo "rf_dc_mv = $&rf_dc_mv"
if done_min < half
  echo "blocker: calibration not done 0.1 us before the first window"
  quit 1
end
if rf_dc_mv >= 10
  echo "blocker: RF line DC off vcm: $&rf_dc_mv mV, limit 10 mV"
  quit 1
end
.endc
.end
