* open_loop: the filter with the DAC held at code 32 (its reset code) by the bench, phases on.
* The blocks of npath_filter without the SAR logic: bias_dac, cal_loop (idle, as after
* done: strobe = 0, chop = 0, clkref running, so vtail and vcm carry the replica's load
* and kick-back as in the calibrated filter), phase_gen and filter_core, on the same
* supply straps and wire estimates as npath_filter. d0..d4 = 0 and d5 = 1 come from kit
* buffers (sg13g2_buf_1, as in sar_io) whose inputs are tied to vdd or 0 through 1 kohm;
* strobe and chop likewise. en rises at t_en through 50 ohm with a 30 ps edge.
* Fixture (architecture): 50 ohm per side through 1 nF; the LNA gate input per side (20 pF
* coupling, 5 kohm to its bias, 0.3 pF on the line); clk2x and clkref through 50 ohm with
* 30 ps edges; iref 10 uA with 1 Mohm beside it. A thru arm (same source and LNA load, no
* filter) gives the insertion loss reference in the same transient.
* Tones as in whole: 2.5 mV peak per side at f0 + 2k MHz, k = -9..-1, and at f0 - 60 MHz,
* on for the whole run. Settling to t_stop - 0.5 us, then the 0.5 us tone window.
* t_stop = 0.65 us: the window starts 0.145 us after en. A 0.4 us run at tt with the lines
* and b nodes saved (before the faster cmfb) had the RF lines within 0.6 mV of vcm from
* 20 ns on; the passband falls only 2.4 dB 14 MHz from its peak (time constant about 10 ns).
* Writes open_loop.txt and open_loop.par for meas.open_loop, which prints offset_mhz,
* insertion_loss_db, atten_60mhz_db, code and rf_dc_mv (it fails the run at 10 mV or more).
.param t_en=5n t_stop=0.65u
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

* tone EMF, per side (as in whole)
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
Ben en_emf 0 V = -v(ep)
* filter arm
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
* thru arm: same source and LNA load, no filter
Rtp ep tsp 50
Ctp tsp tp 1n
Rtn en_emf tsn 50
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

.options method=gear reltol=1e-3 klu
.save v(lp) v(ln) v(tlp) v(tln) v(rfp) v(rfn) v(vcm)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.csparam f0c={f0}
.csparam vddc={vdd}
.tran 20p 0.65u 0 50p

.control
set num_threads=1
run
let vout = v(lp) - v(ln)
let vthru = v(tlp) - v(tln)
let vrfp = v(rfp)
let vrfn = v(rfn)
set wr_vecnames
set wr_singlescale
wrdata open_loop.txt vout vthru vrfp vrfn v(vcm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
echo "f0 $&f0c" > open_loop.par
echo "vdd $&vddc" >> open_loop.par
echo "t_stop 0.65e-6" >> open_loop.par
.endc
.end
