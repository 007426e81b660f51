* case_cmp_offset: the calibration with a forced comparator offset
* A 2.4/0.4 um kit PMOS beside the comparator's hp-side input device (24/0.4 um) is a 10 %
* width imbalance, about 3 sigma of the pair. The kept code is judged against the cal
* bench's at the same corner: ngspice runs one Icarus image a process, so the offset-free
* copy cannot share this run. meas.cal_offset reads off_cal.txt, cal.vcd and cal.par.
.param t_rst=20n t_stop=1.5u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]

.subckt calblk clkref rst_n iref vdd
rslg  vdd vdd_lg  0.5
rscal vdd vdd_cal 0.5
xick sclk clkref vdd_lg 0 sg13g2_inv_1
xsar sclk rst_n cmp d0 d1 d2 d3 d4 d5 done strobe chop vdd_lg 0 sar_io
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd_cal 0 bias_dac
xcal vtail vcm clkref strobe chop cmp vdd_cal 0 cal_loop
cwt vtail 0 150f
cwv vcm 0 150f
* the 16 main slices' tails and the main cmfb's input, as in cal.sp
xlt vdd vtail vdd vdd sg13_lv_pmos w=640u l=0.5u ng=128 m=1
xlv vdd vcm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
.ends calblk

Vdd vdd 0 {vdd}
xoff clkref rst_n iro vdd calblk
* the imbalance: in parallel with the comparator's M1 (drain p, gate hp, source t)
xmoff xoff.xcal.xcmp.p xoff.xcal.hp xoff.xcal.xcmp.t vdd sg13_lv_pmos w=2.4u l=0.4u ng=1 m=1

* clkref through 50 ohm, 30 ps edges; reset through 1 kohm, 100 ps edge
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst rsts rst_n 1k
* iref: 10 uA with 1 Mohm beside it
Iro 0 iro 10u
Rro iro 0 1meg

* reltol 1e-4 as in the cal bench
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(clkref) v(xoff.done) v(xoff.strobe) v(xoff.chop)
+ v(xoff.cmp) v(xoff.d0) v(xoff.d1) v(xoff.d2) v(xoff.d3) v(xoff.d4) v(xoff.d5)
.csparam vddc={vdd}
.csparam t_rstc={t_rst}
.csparam t_stopc={t_stop}
.tran 20p {t_stop} 0 100p

.control
set num_threads=1
set xtrtol=7
run
set wr_vecnames
set wr_singlescale
wrdata off_cal.txt v(clkref) v(xoff.done) v(xoff.strobe) v(xoff.chop) v(xoff.cmp) v(xoff.d0) v(xoff.d1) v(xoff.d2) v(xoff.d3) v(xoff.d4) v(xoff.d5)
eprvcd xoff.xsar.lclk xoff.xsar.lrst > cal.vcd
echo "vdd $&vddc" > cal.par
echo "t_rst $&t_rstc" >> cal.par
echo "t_stop $&t_stopc" >> cal.par
echo "f_ref 4e7" >> cal.par
.endc
.end
