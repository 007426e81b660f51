* A slice's G_m against code
* code from the control loop: Vcn, decoded into the six bits by the bench
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rir iref 0 1meg
Vcn cn 0 32
B0 s0 0 V = {vdd}*(floor((v(cn) + 0.5)/1) - 2*floor((v(cn) + 0.5)/2))
B1 s1 0 V = {vdd}*(floor((v(cn) + 0.5)/2) - 2*floor((v(cn) + 0.5)/4))
B2 s2 0 V = {vdd}*(floor((v(cn) + 0.5)/4) - 2*floor((v(cn) + 0.5)/8))
B3 s3 0 V = {vdd}*(floor((v(cn) + 0.5)/8) - 2*floor((v(cn) + 0.5)/16))
B4 s4 0 V = {vdd}*(floor((v(cn) + 0.5)/16) - 2*floor((v(cn) + 0.5)/32))
B5 s5 0 V = {vdd}*(floor((v(cn) + 0.5)/32) - 2*floor((v(cn) + 0.5)/64))
R0 s0 d0 1k
R1 s1 d1 1k
R2 s2 d2 1k
R3 s3 d3 1k
R4 s4 d4 1k
R5 s5 d5 1k
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd 0 bias_dac

* probes about vdd/4, outputs held; the loads' gate at any level that keeps them saturated
Vct ct 0 0.45
Vcm cm 0 {vdd/4}
* small signal, +-2.5 mV, both polarities
Vsp1 sp1 cm 2.5m
Vsn1 sn1 cm -2.5m
Vsop sop cm 0
Vson son cm 0
xs1 sp1 sn1 sop son vtail ct vdd 0 gm_slice
Vtop top cm 0
Vton ton cm 0
xs2 sn1 sp1 top ton vtail ct vdd 0 gm_slice
* the replica's test voltage, both polarities
Vlp lp cm {vt/2}
Vln ln cm {-vt/2}
Vlop lop cm 0
Vlon lon cm 0
xl1 lp ln lop lon vtail ct vdd 0 gm_slice
Vmop mop cm 0
Vmon mon cm 0
xl2 ln lp mop mon vtail ct vdd 0 gm_slice
* output conductance: outputs 10 mV apart each way, inputs at vcm
Vop1 op1 cm 10m
Von1 on1 cm -10m
xo1 cm cm op1 on1 vtail ct vdd 0 gm_slice
Vop2 op2 cm -10m
Von2 on2 cm 10m
xo2 cm cm op2 on2 vtail ct vdd 0 gm_slice

.options rshunt=1e12
.csparam vtc={vt}
.control
set num_threads=1
echo "code g_ss g_ls g_o" > slices.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vcn dc = $c
  op
  * i(outp) - i(outn), each the holding source's branch current (as in the cal bench)
  let gss = (vsop#branch - vson#branch - vtop#branch + vton#branch)/10m
  let gls = (vlop#branch - vlon#branch - vmop#branch + vmon#branch)/(2*vtc)
  * each output's conductance: outputs 20 mV apart each way
  let go = -(vop1#branch - von1#branch - vop2#branch + von2#branch)/40m
  echo "$c $&gss $&gls $&go" >> slices.txt
end
.endc
.end
