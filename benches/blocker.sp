* blocker: compression of the passband tone by a -5 dBm blocker at f0 + 80 MHz.
* The blocks of npath_filter with the DAC held at code 32 (its reset code) by the bench,
* wired as in open_loop (bias_dac, cal_loop idle with clkref running, phase_gen,
* filter_core, supply straps and wire estimates); en rises at t_en. The calibration is
* not run here: a run from reset takes 1.2 us before done and the whole record did not
* finish within signoff's 30 minutes. So the cells run at code 32 at every corner, not at
* the code their corner calibrates to (30 at tt); the tail current differs by the ratio
* of (code + 14), about 5 % at tt.
* Fixture (architecture): 50 ohm per side through 1 nF; the LNA gate input per side (20 pF
* coupling, 5 kohm to its bias, 0.3 pF on the line); clk2x and clkref through 50 ohm with
* 30 ps edges; iref 10 uA with 1 Mohm beside it.
* EMF per side: the tone at f_sig = f0 - 5 MHz, 2.5 mV peak, on from the start; the
* blocker 0.25 V peak (-5 dBm available into 50 ohm per side), its envelope ramped up over
* 10 ns from t_b.
* Windows of 0.2 us hold whole periods of f_sig (179) and of f_bl (196) at f0 = 0.9 GHz:
* before [t_b - 0.2 us, t_b], 0.145 us or more after en; after [t_stop - 0.2 us, t_stop],
* 0.2 us after t_b. meas.blocker prints compression_db = 20 log10(A_before/A_after).
* The deck prints rf_dc_mv (the worst |mean V(rfp or rfn) - mean vcm| over the two
* windows) and exits 1 if it reaches 10 mV.
.param t_en=5n t_b=0.35u t_stop=0.75u
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice

Vdd vdd 0 {vdd}
* supply straps as in npath_filter (0.5 ohm each)
rsph  vdd vdd_ph  0.5
rscal vdd vdd_cal 0.5
rslg  vdd vdd_lg  0.5
* DAC code 32 and the idle calibration controls, through kit buffers from tie nodes
Rhi vdd_lg thi 1k
Rlo tlo 0 1k
xb0 d0 tlo vdd_lg 0 sg13g2_buf_1
xb1 d1 tlo vdd_lg 0 sg13g2_buf_1
xb2 d2 tlo vdd_lg 0 sg13g2_buf_1
xb3 d3 tlo vdd_lg 0 sg13g2_buf_1
xb4 d4 tlo vdd_lg 0 sg13g2_buf_1
xb5 d5 thi vdd_lg 0 sg13g2_buf_1
xbs strobe tlo vdd_lg 0 sg13g2_buf_1
xbc chop tlo vdd_lg 0 sg13g2_buf_1
* the blocks, wired as in npath_filter
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd_cal 0 bias_dac
xcal vtail vcm clkref strobe chop cmp vdd_cal 0 cal_loop
xgen clk2x en p1 p2 p3 p4 vdd_ph 0 phase_gen
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd 0 filter_core
cwt vtail 0 150f
cwv vcm 0 150f

* clocks through 50 ohm, 30 ps edges
Vck2 ck2s 0 pulse(0 {vdd} 0.2n 30p 30p {0.25/f0-30p} {0.5/f0})
Rck2 ck2s clk2x 50
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
* phases on: en rises at t_en through 50 ohm, 30 ps edge
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en 50
* iref: 10 uA with 1 Mohm beside it
Iref 0 iref 10u
Rir iref 0 1meg

* EMF per side: tone at f0 - 5 MHz, blocker at f0 + 80 MHz from t_b
Bep ep 0 V = 2.5m*sin(2*pi*({f0}-5e6)*time)
+ + 0.25*min(max((time-{t_b})/10e-9, 0), 1)*sin(2*pi*({f0}+80e6)*(time-{t_b}))
Ben en_emf 0 V = -v(ep)
Rsp ep sp 50
Csp sp rfp 1n
Rsn en_emf sn 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp 0 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln 0 5k

.options method=gear reltol=1e-3 klu
.save v(lp) v(ln) v(rfp) v(rfn) v(vcm)
.csparam f0c={f0}
.csparam vddc={vdd}
.tran 20p 0.75u 0 50p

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
echo "t_b 0.35e-6" >> blocker.par
echo "t_stop 0.75e-6" >> blocker.par
echo "window 0.2e-6" >> blocker.par
* RF line DC against vcm over the two windows
meas tran rp1 avg v(rfp) from=0.15u to=0.35u
meas tran rn1 avg v(rfn) from=0.15u to=0.35u
meas tran cm1 avg v(vcm) from=0.15u to=0.35u
meas tran rp2 avg v(rfp) from=0.55u to=0.75u
meas tran rn2 avg v(rfn) from=0.55u to=0.75u
meas tran cm2 avg v(vcm) from=0.55u to=0.75u
let e1 = abs(rp1 - cm1)
let e2 = abs(rn1 - cm1)
let e3 = abs(rp2 - cm2)
let e4 = abs(rn2 - cm2)
* larger of two: (a + b + |a - b|)/2
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let rf_dc_mv = 1000*(e12 + e34 + abs(e12 - e34))/2
echo "rf_dc_mv = $&rf_dc_mv"
if rf_dc_mv >= 10
  echo "blocker: RF line DC off vcm: $&rf_dc_mv mV, limit 10 mV"
  quit 1
end
.endc
.end
