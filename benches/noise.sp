* Noise figure estimate

* filter_core with the b nodes as ports (switches open in this deck), written from
* spice/filter_core.spice by tools/derive_views.py
.include $ROOT/build/bench/core_nz.spice

Vdd vdd 0 {vdd}

* --- run 1: the shift cells' noise ---
* Switches off (phases low), code 32; each b node at AC ground through 1 F and a 0 V probe
* (open at DC). S_I: PSD of i(b1) - i(b3), the I cell's output current, at 5 MHz.
Iref 0 iref 10u
Rir iref 0 1meg
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 vdd 1k
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd 0 bias_dac
cwt vtail 0 150f
cwv vcm 0 150f
Rq1 0 p1 50
Rq2 0 p2 50
Rq3 0 p3 50
Rq4 0 p4 50
Rsp 0 sp 50
Csp sp rfp 1n
Rsn 0 sn 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp 0 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln 0 5k
xcore rfp rfn p1 p2 p3 p4 b1 b2 b3 b4 vtail vcm vdd 0 core_nz
Vm1 b1 c1 0
Vm2 b2 c2 0
Vm3 b3 c3 0
Vm4 b4 c4 0
Cg1 c1 0 1
Cg2 c2 0 1
Cg3 c3 0 1
Cg4 c4 0 1
* probe: v(ii) = i(Vm1) - i(Vm3), noiseless controlled sources outside the circuit
H1 ii mid Vm1 1
H3 0 mid Vm3 1
Rii mid 0 1g
* .noise wants an input source; this one drives nothing of the circuit
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* --- run 2: switch on resistance ---
* g1 high through its driver, b nodes at 0.305 V (their level in run 1), 100 uA into rfp
xds phi gs1 vdd 0 phase_driver
Rph vdd phi 50
Rg2 gs2 0 1k
Rg3 gs3 0 1k
Rg4 gs4 0 1k
xsws rs rn gs1 gs2 gs3 gs4 bs bs bs bs 0 switch_bank
Vbs bs 0 0.305
Irs 0 rs 100u

* --- run 3: kT and the rppd check ---
* kT from an ideal 1 kohm; no figure if rppd or rhigh gives under half of 4kTR
Vk nk 0 dc 0 ac 1
Ck nk rk 1f
Rk rk 0 1k
Vp np 0 dc 0 ac 1
Cp np rp 1f
xrp rp 0 0 rppd w=1u l=6.5u m=1 b=0
Vpd pd 0 0.2
xrpd pd 0 0 rppd w=1u l=6.5u m=1 b=0
Vh nh 0 dc 0 ac 1
Ch nh rh 1f
xrh rh 0 0 rhigh w=0.5u l=73.5u m=1 b=0
Vhd hd 0 0.2
xrhd hd 0 0 rhigh w=0.5u l=73.5u m=1 b=0

* rshunt: 1 Tohm to ground at every node, see benches/cmfb.sp; it lets the operating point
* converge by source stepping instead of the transient fallback.
* KLU breaks .noise
.options sparse rshunt=1e12
.csparam f0c={f0}
.control
set num_threads=1
* op1: operating point; noise1, 3, 5, 7: the spectra of the four .noise runs
op
noise v(ii) vnin lin 3 4.9e6 5.1e6
noise v(rk) vk lin 3 4.9e6 5.1e6
noise v(rp) vp lin 3 4.9e6 5.1e6
noise v(rh) vh lin 3 4.9e6 5.1e6
setplot op1
let pp_ratio = 0
let r_sw = (v(rs) - 0.305)/100e-6
let r_pp = 0.2/abs(i(vpd))
let vb = (v(b1) + v(b2) + v(b3) + v(b4))/4
let s_i = (noise1.onoise_spectrum[1])^2
let kt = (noise3.onoise_spectrum[1])^2/(4*1e3)
let r_hh = 0.2/abs(i(vhd))
let pp_ratio = (noise5.onoise_spectrum[1])^2/(4*kt*r_pp)
let hh_ratio = 0
let hh_ratio = (noise7.onoise_spectrum[1])^2/(4*kt*r_hh)
* Not a periodic noise analysis: the three time-invariant runs combined by hand.
* R_s = 50 ohm a side. The line's Thevenin source into a switch and a b node
* at AC ground drives e/R, R = |(Z_s||Z_L + R_sw)(Z_s + Z_L)/Z_L|. A differential EMF a
* at f0 - df gives i_I = a (sqrt(2)/pi)/R, so the cells' noise referred to the EMF is
* e_n^2 = S_I R^2 pi^2/4 (I and Q independent, half of it at -df). Source and switch
* noise fold from k f0 - df with weight 1/k^2: pi^2/8 in all.
*   F = (pi^2/8)(1 + (R_sw/R_s) T/T0) + e_n^2/(4 k T0 2 R_s)
* Left out: the LNA load's noise, the drivers' edge noise, the switches' flicker noise.
let rs = 50
let w0 = 2*pi*f0c
let zs = rs + 1/j(w0*1e-9)
let zl = 1/(j(w0*0.3e-12) + 1/(5e3 + 1/j(w0*20e-12)))
let zth = zs*zl/(zs + zl)
let rr = mag((zth + r_sw)*(zs + zl)/zl)
let en2 = s_i*rr*rr*pi*pi/4
let kt0 = 1.380649e-23*290
let f_pass = (pi*pi/8)*(1 + (r_sw/rs)*(kt/kt0))
let f_tot = f_pass + en2/(4*kt0*2*rs)
let nf = 10*log10(f_tot)
let nf_pass = 10*log10(f_pass)
let en_nv = sqrt(en2)*1e9
echo "noise: an estimate from .noise on the project's blocks, not a periodic noise analysis"
echo "b node level $&vb V, kT $&kt J"
if pp_ratio < 0.5
  echo "ERROR: the rppd resistor makes no noise in .noise; no estimate"
  quit 1
end
if hh_ratio < 0.5
  echo "ERROR: the rhigh resistor makes no noise in .noise; no estimate"
  quit 1
end
if r_sw <= 0
  echo "ERROR: switch on resistance not measured; no estimate"
  quit 1
end
echo "r_sw_ohm = $&r_sw"
echo "r_eff_ohm = $&rr"
echo "rppd_noise_ratio = $&pp_ratio"
echo "rhigh_noise_ratio = $&hh_ratio"
echo "en_cells_nv = $&en_nv"
echo "nf_passive_db = $&nf_pass"
echo "nf_db = $&nf"
.endc
.end
