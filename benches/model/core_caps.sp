* Capacitance matrix of the core's switched nodes
* filter_core (its extraction where the configuration draws it) with the phases off and
* the DAC held at the model's code (b0..b5 from the bench); line_pre released
Vdd vdd 0 {vdd}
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
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
xcore rfp rfn p1 p2 p3 p4 vtail vcm vdd 0 filter_core
Vdn done 0 {vdd}
xpre rfp rfn done vdd 0 line_pre

* DC: the lines and the compensation nodes (floating with the switches off) held at vcm
* through 1 Mohm; the b nodes where the cells and the cmfb put them
Rdp rfp vcm 1meg
Rdn rfn vcm 1meg
Rdcp $CP vcm 1meg
Rdcn $CN vcm 1meg

* AC: each node through 1 uF (16 mohm at fm) to its own source; one source at 1 V a run
.param fm=100e6
Vnrfp nrfp 0 dc 0 ac 0
Cnrfp nrfp rfp 1u
Vnrfn nrfn 0 dc 0 ac 0
Cnrfn nrfn rfn 1u
Vnb1 nb1 0 dc 0 ac 0
Cnb1 nb1 xcore.b1 1u
Vnb2 nb2 0 dc 0 ac 0
Cnb2 nb2 xcore.b2 1u
Vnb3 nb3 0 dc 0 ac 0
Cnb3 nb3 xcore.b3 1u
Vnb4 nb4 0 dc 0 ac 0
Cnb4 nb4 xcore.b4 1u
Vncp ncp 0 dc 0 ac 0
Cncp ncp $CP 1u
Vncn ncn 0 dc 0 ac 0
Cncn ncn $CN 1u

.options rshunt=1e12
.csparam fmc={fm}
.control
set num_threads=1
op
let vb = (v(xcore.b1) + v(xcore.b2) + v(xcore.b3) + v(xcore.b4))/4
let vq = v(vcm)
let vg = v(xcore.g1)
echo "dc_b $&vb" > core_caps.txt
echo "dc_vcm $&vq" >> core_caps.txt
echo "dc_g1 $&vg" >> core_caps.txt
* row k: the current each source draws with node k driven, over j 2 pi fm
foreach n rfp rfn b1 b2 b3 b4 cp cn
  alter vn$n acmag = 1
  ac lin 1 $&fmc $&fmc
  let w = 2*pi*fmc
  let c1 = -imag(i(vnrfp))/w
  let c2 = -imag(i(vnrfn))/w
  let c3 = -imag(i(vnb1))/w
  let c4 = -imag(i(vnb2))/w
  let c5 = -imag(i(vnb3))/w
  let c6 = -imag(i(vnb4))/w
  let c7 = -imag(i(vncp))/w
  let c8 = -imag(i(vncn))/w
  echo "c_$n $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8" >> core_caps.txt
  alter vn$n acmag = 0
end
.endc
.end
