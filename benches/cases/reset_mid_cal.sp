* reset_mid_cal: a reset during the calibration restarts it
* reset again at t_rst2 for 50 ns: done 1.43 us after the second release
.param t_rst=20n t_rst2=0.52u t_stop=2.15u
.include $ROOT/spice/sar_io.spice
.include $ROOT/spice/cal_loop.spice
.include $ROOT/spice/filter_core.spice
.include $ROOT/spice/npath_analog.spice
.include $ROOT/spice/npath_filter.spice
.include $ROOT/benches/fixture.sp
.model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]
.param f0=0.9e9

Vdd vdd 0 {vdd}
xdut rfp rfn clk2x clkref rst_n done iref vdd 0 npath_filter
xfx 0 0 rfp rfn lp ln tlp tln clk2x clkref iref fixture t_ck=1
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd} {t_rst2} {vdd} {t_rst2+100p} 0
+ {t_rst2+50n} 0 {t_rst2+50.1n} {vdd})
Rrst rsts rst_n 1k

* rshunt: 1 pA per volt at every node; without it the operating point failed at slow_cold
* (nodes between two off devices of the phase generator see only leakage at -40 C)
.options method=gear reltol=1e-3 klu rshunt=1e12
.save v(done) v(rst_n) v(xdut.strobe) v(xdut.sclk)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.csparam vddc={vdd}
.csparam t_rstc={t_rst}
.csparam t_rst2c={t_rst2}
.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
set xtrtol=7
run
let strobe = v(xdut.strobe)
let sclk = v(xdut.sclk)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let d4 = v(xdut.d4)
let d5 = v(xdut.d5)
set wr_vecnames
set wr_singlescale
wrdata reset_mid_cal.txt v(done) v(rst_n) strobe sclk d0 d1 d2 d3 d4 d5
let t_again = t_rst2c + 50n
echo "vdd $&vddc" > reset_mid_cal.par
echo "t_rst $&t_rstc" >> reset_mid_cal.par
echo "t_reset $&t_rst2c" >> reset_mid_cal.par
echo "t_again $&t_again" >> reset_mid_cal.par
.endc
.end
