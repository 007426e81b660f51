* Switch gates of the core
* phase_gen into filter_core (its extraction where the configuration draws it), the DAC at
* the model's code (b0..b5 from the bench); the gates' windows at V_on as in the phase path
.param von=0.90
.param t_en=2n
.param t_w0={t_en+3n+4/f0}
.param t_stop={t_w0+3/f0}
Vdd vdd 0 {vdd}

* clk2x through 50 ohm, 30 ps edges, 50 % duty; en through 50 ohm
Vck cks 0 pulse(0 {vdd} 0.2n 30p 30p {0.25/f0-30p} {0.5/f0})
Rck cks clk2x 50
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en 50
xgen clk2x en p1 p2 p3 p4 vdd 0 phase_gen

Iref 0 iref 10u
Rir iref 0 1meg
Vd0 d0 0 {vdd*b0}
Vd1 d1 0 {vdd*b1}
Vd2 d2 0 {vdd*b2}
Vd3 d3 0 {vdd*b3}
Vd4 d4 0 {vdd*b4}
Vd5 d5 0 {vdd*b5}
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd 0 bias_dac
cwt vtail 0 150f
cwv vcm 0 150f
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd 0 filter_core

* RF lines: 50 ohm through 1 nF, LNA gate input; held at vcm through 1 Mohm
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
Rdp rfp vcm 1meg
Rdn rfn vcm 1meg

.save v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
.csparam f0c={f0}
.csparam vonc={von}
.csparam tw0c={t_w0}
.options rshunt=1e12
.tran 1p {t_stop} 0 2p

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
let g1 = v(xcore.g1)
let g2 = v(xcore.g2)
let g3 = v(xcore.g3)
let g4 = v(xcore.g4)
wrdata core_gates.txt g1 g2 g3 g4
echo "f0 $&f0c" > core_gates.par
echo "von $&vonc" >> core_gates.par
echo "t_w0 $&tw0c" >> core_gates.par
.endc
.end
