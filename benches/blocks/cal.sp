* cal: the calibration block from reset
* vtail carries 12 main slices as one tail-sized stand-in and four real slices that probe
* G_m; vcm the main cmfb's input gate. meas.cal reads cal.txt, cal.vcd and cal.par.
.param t_rst=20n t_stop=1.61u t_ramp=1.0u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

Vdd vdd 0 {vdd}
* straps, clock inverter and blocks as in npath_filter
rslg  vdd vdd_lg  0.5
rscal vdd vdd_cal 0.5
xick sclk clkref vdd_lg 0 sg13g2_inv_1
xsar sclk rst_n cmp d0 d1 d2 d3 d4 d5 done strobe chop vdd_lg 0 sar_io
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd_cal 0 bias_dac
xcal vtail vcm clkref strobe chop cmp vdd_cal 0 cal_loop
cwt vtail 0 150f
cwv vcm 0 150f

* vtail load: 12 slices x 2 tails (20/0.5 um, 4 fingers each) in one device; S, D and B
* at vdd keep its channel inverted, a gate load about 1.5x the saturated tails' (pessimistic)
xlt vdd vtail vdd vdd sg13_lv_pmos w=480u l=0.5u ng=96 m=1
* vcm load: the main cmfb's reference input (16/0.5 um), inverted the same way
xlv vdd vcm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1

* G_m probe: slices a and b at +5 and -5 mV differential about vdd/4 (vcm), outputs held
* at vdd/4; G_slice = (I_a - I_b)/10 mV with I = i(outp) - i(outn)
Vcmt cmt 0 {vdd/4}
Vipa ipa 0 {vdd/4+2.5m}
Vina ina 0 {vdd/4-2.5m}
Vipb ipb 0 {vdd/4-2.5m}
Vinb inb 0 {vdd/4+2.5m}
Vopa opa cmt 0
Vona ona cmt 0
Vopb opb cmt 0
Vonb onb cmt 0
* the loads' gate: any level that keeps them saturated; the held outputs take the CM current
Vctt ctt 0 0.45
xga ipa ina opa ona vtail ctt vdd 0 gm_slice
xgb ipb inb opb onb vtail ctt vdd 0 gm_slice
* the same pair with its outputs 10 mV higher: G_m against the output CM
Vcmu cmu 0 {vdd/4+10m}
Vopc opc cmu 0
Vonc onc cmu 0
Vopd opd cmu 0
Vond ond cmu 0
xgc ipa ina opc onc vtail ctt vdd 0 gm_slice
xgd ipb inb opd ond vtail ctt vdd 0 gm_slice

* C_ref probe: first switch on, second off, plate node ramped 0.25 -> 0.35 V in 0.1 us
Vk1 k1 0 {vdd}
Vra ra 0 pwl(0 0.25 {t_ramp} 0.25 {t_ramp+0.1u} 0.35)
xscr ra 0 k1 0 0 sc_resistor

* clkref through 50 ohm, 30 ps edges, first rising edge at 12.5 ns
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
* reset: low from the start, released at t_rst through 1 kohm with a 100 ps edge
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k
* iref: 10 uA with 1 Mohm beside it
Iref 0 iref 10u
Rir iref 0 1meg

* reltol 1e-4: at 1e-3 the comparator's regeneration stopped a fast_cold run (timestep too small);
* rshunt: without it the operating point failed at slow_cold (singular at a mux switch)
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(clkref) v(rst_n) v(done) v(strobe) v(chop) v(cmp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(xcal.rop) v(xcal.ron) v(vcm) v(vtail) i(vopa) i(vona) i(vopb) i(vonb) i(vra)
+ i(vopc) i(vonc) i(vopd) i(vond)
.csparam vddc={vdd}
.csparam t_rstc={t_rst}
.csparam t_stopc={t_stop}
.csparam t_rampc={t_ramp}
.tran 20p {t_stop} 0 100p

.control
set num_threads=1
* XSPICE would force trtol = 1; 7 is ngspice's own default
set xtrtol=7
run
let rop = v(xcal.rop)
let ron = v(xcal.ron)
let ia = i(vopa) - i(vona)
let ib = i(vopb) - i(vonb)
let ic = i(vopc) - i(vonc)
let id = i(vopd) - i(vond)
let icref = i(vra)
set wr_vecnames
set wr_singlescale
wrdata cal.txt v(clkref) v(rst_n) v(done) v(strobe) v(chop) v(cmp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) rop ron v(vcm) v(vtail) ia ib ic id icref
eprvcd xsar.lclk xsar.lrst xsar.lcmp > cal.vcd
echo "vdd $&vddc" > cal.par
echo "t_rst $&t_rstc" >> cal.par
echo "t_stop $&t_stopc" >> cal.par
echo "t_ramp $&t_rampc" >> cal.par
echo "ramp_v 0.1" >> cal.par
echo "ramp_s 1e-7" >> cal.par
echo "f_ref 4e7" >> cal.par
echo "vd_probe 0.01" >> cal.par
echo "slices 8" >> cal.par
echo "cm_probe 0.01" >> cal.par
.endc
.end
