* noise: noise figure at the passband peak (f0 - 5 MHz), an ESTIMATE from .noise, not a
* periodic noise analysis. The 4-path is time-varying; its noise is combined by hand from
* three linear time-invariant runs on the project's blocks:
*  1. the shift cells' short-circuit noise: both shift_cell blocks, the cmfb and the four
*     bb_cap, with the switch_bank and its phase_driver blocks off (phases low), biased by
*     bias_dac at code 32 from iref 10 uA. Each b node is held at AC ground by 1 F through
*     a 0 V probe (open at DC: the operating point is the circuit's own). S_I is the PSD of
*     i_I = i(b1) - i(b3), the I cell's differential output current, at the baseband offset
*     df = 5 MHz of the passband peak (the Q cell gives the same).
*  2. the switch's on resistance R_sw: switch_bank with g1 driven high by its phase_driver,
*     b nodes held at 0.305 V (the b nodes' level in run 1), 100 uA into rfp.
*  3. kT from the noise of an ideal 1 kohm resistor (the header sets the temperature), and a
*     check that the kit's rppd and rhigh resistors make noise (the shift cells'
*     degeneration, the cmfb's sense resistors): the run stops with no figure if either
*     gives under half of 4kTR.
* Combination (R_s = 50 ohm a side; differential source EMF noise 4kT0 2R_s). At f0 the RF
* line sees Z_s = R_s + 1/(j w0 1nF) and the LNA load Z_L = 0.3 pF beside (20 pF + 5 kohm);
* the line's Thevenin source into a switch and a b node at AC ground drives the current
* e Z_L/(Z_s + Z_L)/(Z_s||Z_L + R_sw) = e/R with R = |(Z_s||Z_L + R_sw)(Z_s + Z_L)/Z_L|.
*  - a differential EMF of amplitude a at f0 - df, with the b nodes at AC ground, drives
*    i_I = a (sqrt(2)/pi)/R (each b node takes the RF current for a quarter period, from
*    rfp in its phase and from rfn two phases later), and i_Q the same in quadrature.
*    Referred to the source EMF, the cells' current noise (independent in I and Q, half of
*    it at -df where the shifted filter keeps it) is e_n^2 = S_I R^2 pi^2/4 (V^2/Hz).
*  - the source and switch noise at the odd harmonics k f0 - df, k = -3, 5, -7, ... folds
*    onto the same baseband with weight 1/k^2: sum = pi^2/8 (0.91 dB for four paths).
*  F = (pi^2/8) (1 + (R_sw/R_s) T/T0) + e_n^2/(4 k T0 2 R_s);  nf_db = 10 log10(F)
*  with the source at T0 = 290 K (the definition of F) and the switch at the corner's T.
* The signal and the cells' noise are both Norton currents into the b nodes, so their
* ratio does not depend on the b nodes' impedance: the AC ground of run 1 loses nothing.
* Left out: the LNA load's own noise (it is the next stage), the phase drivers' edge noise
* and the switches' flicker noise. KLU breaks .noise: this deck uses the Sparse solver.
* Prints nf_db, nf_passive_db, en_cells_nv (cells' input-referred EMF noise, nV/rtHz),
* r_sw_ohm, r_eff_ohm (R above), rppd_noise_ratio and
* rhigh_noise_ratio (measured over 4kTR).

* filter_core with the b nodes as ports (switches open in this deck), written from
* spice/filter_core.spice by tools/derive_views.py
.include $ROOT/build/bench/core_nz.spice

Vdd vdd 0 {vdd}

* --- run 1: the shift cells' noise ---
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
xds phi gs1 vdd 0 phase_driver
Rph vdd phi 50
Rg2 gs2 0 1k
Rg3 gs3 0 1k
Rg4 gs4 0 1k
xsws rs rn gs1 gs2 gs3 gs4 bs bs bs bs 0 switch_bank
Vbs bs 0 0.305
Irs 0 rs 100u

* --- run 3: kT and the rppd check ---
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
