* phase_path: phase_gen -> 4 phase_driver -> switch_bank, clk2x at 1.8 GHz (f0 = 0.9 GHz), schematic.
* The RF lines carry the filter's loads (50 ohm through 1 nF, LNA gate 20 pF / 5 kohm / 0.3 pF);
* the b nodes carry bb_cap and are held at vcm = 0.30 V through 1 kohm (stand-in for the CMFB).
* Prints edge_ps, overlap_ps, duty_pct, power_mw, en_low_max_v, phases_low_ok.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.20
.param f0=0.9e9
.param tck={0.5/f0}
.param ten=5n

.include ../../build/netlist/phase_gen.spice
.include ../../build/netlist/phase_driver.spice
.include ../../build/netlist/switch_bank.spice
.include ../../build/netlist/bb_cap.spice

Vdd vdd 0 {vsup}
* clk2x: full-swing pulse through 50 ohm, 30 ps edges, 50 % duty
Vck ck_src 0 pulse(0 {vsup} 0 30p 30p {tck/2-30p} {tck})
Rck ck_src clk2x 50
* en: from a buffer, 50 ps edge, high after ten
Ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vsup})
Ren en_src en 200

Xgen clk2x en p1 p2 p3 p4 vdd 0 phase_gen
Xd1 p1 g1 vdd 0 phase_driver
Xd2 p2 g2 vdd 0 phase_driver
Xd3 p3 g3 vdd 0 phase_driver
Xd4 p4 g4 vdd 0 phase_driver
Xsw rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 0 switch_bank

* baseband nodes
Xc1 b1 0 bb_cap
Xc2 b2 0 bb_cap
Xc3 b3 0 bb_cap
Xc4 b4 0 bb_cap
Vcm vcm 0 0.30
Rb1 b1 vcm 1k
Rb2 b2 vcm 1k
Rb3 b3 vcm 1k
Rb4 b4 vcm 1k
* RF lines: source side (50 ohm, 1 nF), LNA gate side, 1 Mohm DC reference for the start
Rsp sp 0 50
Csp sp rfp 1n
Rsn sn 0 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp 0 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln 0 5k
Rdp rfp vcm 1meg
Rdn rfn vcm 1meg

.options method=gear reltol=1e-3
.save v(g1) v(g2) v(g3) v(g4) i(Vdd) v(en)
.tran 1p 50n

.control
set num_threads=1
run
let vs = 1.20
let t1 = 20n
let nper = 33
let t2 = t1 + nper/0.9e9
* edges at the gates: 10-90 %, two rising and two falling edges of each gate after t1
let lo = 0.1*vs
let hi = 0.9*vs
let edge = 0
foreach g g1 g2 g3 g4
  foreach n 1 5
    meas tran tr when v($g)=$&lo rise=$n td=20n
    meas tran tr2 when v($g)=$&hi rise=$n td=20n
    meas tran tf when v($g)=$&hi fall=$n td=20n
    meas tran tf2 when v($g)=$&lo fall=$n td=20n
    let er = tr2 - tr
    let ef = tf2 - tf
    if er > edge
      let edge = er
    end
    if ef > edge
      let edge = ef
    end
  end
end
* overlap, duty and power on a uniform 1 ps grid over whole periods (t1..t2)
linearize v(g1) v(g2) v(g3) v(g4) i(Vdd)
let w = (time ge t1) and (time lt t2)
let fw = mean(w)
let tw = t2 - t1
let o1 = mean((v(g1) gt 0.4) and (v(g2) gt 0.4) and w)/fw*tw/nper
let o2 = mean((v(g2) gt 0.4) and (v(g3) gt 0.4) and w)/fw*tw/nper
let o3 = mean((v(g3) gt 0.4) and (v(g4) gt 0.4) and w)/fw*tw/nper
let o4 = mean((v(g4) gt 0.4) and (v(g1) gt 0.4) and w)/fw*tw/nper
let ov = 0
foreach o o1 o2 o3 o4
  if $o > ov
    let ov = $o
  end
end
let dmax = 0
foreach g g1 g2 g3 g4
  let d = 100*mean((v($g) gt vs/2) and w)/fw
  print d
  if abs(d - 25) > dmax
    let dmax = abs(d - 25)
  end
end
let pw = -1000*vs*mean(i(Vdd)*w)/fw
* all phases low while en is low (0 .. ten)
let e = (time lt 5n)
let vlow = vecmax(v(g1)*e)
foreach g g2 g3 g4
  if vecmax(v($g)*e) > vlow
    let vlow = vecmax(v($g)*e)
  end
end
let lowok = vlow lt 0.1
echo "edge_ps = $&{edge*1e12}"
echo "overlap_ps = $&{ov*1e12}"
echo "duty_pct = $&dmax"
echo "power_mw = $&pw"
echo "en_low_max_v = $&vlow"
echo "phases_low_ok = $&lowok"
.endc
.end
