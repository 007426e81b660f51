* Phase path: clock to switch gates
.param vcm=0.30
* V_on: where the switch starts to conduct at ss, source at vcm. xt's tangent at the
* steepest point of G(V_g) meets zero at 0.94 V at slow_cold and 0.86 V at slow_hot
* (vt_v): the mid value 0.90 V errs by 0.04 V at either slow corner
.param von=0.90
.param t_en=2n
.param nper=8
.param t_w0={t_en+3n+4/f0}
.param t_stop={t_w0+nper/f0+0.1n}
.param dvr=5m dvl=50m vgt=1.5
* the idle copies' step times (R_on plateaus, charge intervals)
.param ron_a0=0.5n ron_a1=1.5n ron_b0=2n ron_b1=3n q_up0=0.4n q_up1=1.9n q_dn1=3.4n

* supplies: phase_gen and the drivers apart, for the power split
Vdg vdd_g 0 {vdd}
Vdd vdd_d 0 {vdd}

* clk2x through 50 ohm, 30 ps edges, 50 % duty
Vck cks 0 pulse(0 {vdd} 0.2n 30p 30p {0.25/f0-30p} {0.5/f0})
Rck cks clk2x 50
* en through 50 ohm, 30 ps edge
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en 50

xgen clk2x en p1 p2 p3 p4 vdd_g 0 phase_gen
xd1 p1 g1 vdd_d 0 phase_driver
xd2 p2 g2 vdd_d 0 phase_driver
xd3 p3 g3 vdd_d 0 phase_driver
xd4 p4 g4 vdd_d 0 phase_driver
xsw rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 0 switch_bank

* baseband nodes, held at vcm through 1 kohm (the cmfb's place)
xc13 b1 b3 0 bb_pair
xc24 b2 b4 0 bb_pair
Vcm vcm 0 {vcm}
Rb1 b1 vcm 1k
Rb2 b2 vcm 1k
Rb3 b3 vcm 1k
Rb4 b4 vcm 1k
* RF lines: 50 ohm through 1 nF, LNA gate input
Rsp sp vcm 50
Csp sp rfp 1n
Rsn sn vcm 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp vcm 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln vcm 5k
* the line precharge's place: holds the lines' DC while en is low
Rdp rfp vcm 1meg
Rdn rfn vcm 1meg

* R_on: g1 at vdd, rfp at vcm + dvr then vcm - dvr, b1 at vcm
Vrg rg 0 {vdd}
Vrr rr 0 pwl(0 {vcm+dvr} 1.5n {vcm+dvr} 1.6n {vcm-dvr})
Vrb rb 0 {vcm}
xr rr rq rg 0 0 0 rb rq rq rq 0 switch_bank
Vrq rq 0 {vcm}

* gate charge: g1 0 -> vdd at 0.5 ns, back at 2 ns (50 ps ramps) through 50 ohm
Vgs gs 0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
Rgs gs gg 50
Vgq gq 0 {vcm}
xg gq gq gg 0 0 0 gq gq gq gq 0 switch_bank

* line charge: rfp vcm - dvl -> vcm + dvl at 0.5 ns, back at 2 ns (50 ps ramps) through 50 ohm
Vls ls 0 pwl(0 {vcm-dvl} 0.5n {vcm-dvl} 0.55n {vcm+dvl} 2n {vcm+dvl} 2.05n {vcm-dvl})
Rls ls ll 50
Cll ll 0 0.3p
Vlq lq 0 {vcm}
xl ll lq 0 0 0 0 lq lq lq lq 0 switch_bank

* threshold: g1 ramped 0 -> vgt in 10 ns (past vdd: the tangent's steepest point may lie
* above it at ss), rfp at vcm + dvr and b1 at vcm - dvr in xt, all at vcm in xt0 on the same
* ramp; the difference of the two is the channel current alone (no gate displacement current)
Vts ts 0 pwl(0 0 0.2n 0 10.2n {vgt})
Vtr tr 0 {vcm+dvr}
Vtb tb 0 {vcm-dvr}
Vtq tq 0 {vcm}
xt tr tq ts 0 0 0 tb tq tq tq 0 switch_bank
Vur ur 0 {vcm}
Vub ub 0 {vcm}
xt0 ur tq ts 0 0 0 ub tq tq tq 0 switch_bank

.save v(g1) v(g2) v(g3) v(g4) i(Vdg) i(Vdd) v(en) i(Vrr) i(Vgs) i(Vls) i(Vtr) i(Vtb) i(Vur) i(Vub) v(ts)
.csparam f0c={f0}
.csparam vddc={vdd}
.csparam vonc={von}
.csparam vcmc={vcm}
.csparam tenc={t_en}
.csparam tw0c={t_w0}
.csparam nperc={nper}
.csparam dvrc={dvr}
.csparam dvlc={dvl}
.csparam ra0={ron_a0}
.csparam ra1={ron_a1}
.csparam rb0={ron_b0}
.csparam rb1={ron_b1}
.csparam qu0={q_up0}
.csparam qu1={q_up1}
.csparam qd1={q_dn1}
* 1 pA per volt on every node: at slow_cold the operating point needs it (see failures)
.options rshunt=1e12
.tran 1p {t_stop} 0 2p

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
let i_gen = -i(Vdg)
let i_drv = -i(Vdd)
let i_ron = -i(Vrr)
let i_gate = -i(Vgs)
let i_line = -i(Vls)
let i_th = (i(Vtb) - i(Vtr) - i(Vub) + i(Vur))/2
let vg_t = v(ts)
wrdata phase.txt v(g1) v(g2) v(g3) v(g4) v(en) i_gen i_drv i_ron i_gate i_line i_th vg_t
echo "f0 $&f0c" > phase.par
echo "vdd $&vddc" >> phase.par
echo "von $&vonc" >> phase.par
echo "vcm $&vcmc" >> phase.par
echo "t_en $&tenc" >> phase.par
echo "t_w0 $&tw0c" >> phase.par
echo "nper $&nperc" >> phase.par
echo "dvr $&dvrc" >> phase.par
echo "dvl $&dvlc" >> phase.par
echo "ron_a0 $&ra0" >> phase.par
echo "ron_a1 $&ra1" >> phase.par
echo "ron_b0 $&rb0" >> phase.par
echo "ron_b1 $&rb1" >> phase.par
echo "q_up0 $&qu0" >> phase.par
echo "q_up1 $&qu1" >> phase.par
echo "q_dn1 $&qd1" >> phase.par
.endc
.end
