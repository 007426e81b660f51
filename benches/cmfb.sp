* CMFB loop gain

* Views with only the node between each cmfb and its load split (a: driver side, b: load
* side), written from spice/ by tools/derive_views.py
.include $ROOT/build/bench/core_brk.spice
.include $ROOT/build/bench/cal_brk.spice

* --- bias: bias_dac at the calibrated code (meas.cmfb_bench sets it) from iref 10 uA
* with 1 Mohm beside it; the bits through 1 kohm ---
.param code=32
.param b0={floor(code/1) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.subckt bias vtail vcm vdd vss
Iref vss iref 10u
Rir iref vss 1meg
Vs0 s0 vss {vdd*b0}
Vs1 s1 vss {vdd*b1}
Vs2 s2 vss {vdd*b2}
Vs3 s3 vss {vdd*b3}
Vs4 s4 vss {vdd*b4}
Vs5 s5 vss {vdd*b5}
Rd0 s0 d0 1k
Rd1 s1 d1 1k
Rd2 s2 d2 1k
Rd3 s3 d3 1k
Rd4 s4 d4 1k
Rd5 s5 d5 1k
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd vss bias_dac
* the vtail and vcm lines of npath_filter
cwt vtail vss 150f
cwv vcm vss 150f
.ends bias

* --- the RF fixture of one core: 50 ohm through 1 nF per side, LNA load per side ---
.subckt rfload rfp rfn vss
Rsp vss sp 50
Csp sp rfp 1n
Rsn vss sn 50
Csn sn rfn 1n
Cgp rfp vss 0.3p
Ccp rfp lp 20p
Rlp lp vss 5k
Cgn rfn vss 0.3p
Ccn rfn ln 20p
Rln ln vss 5k
.ends rfload

Vdd vdd 0 {vdd}
Vhi phi 0 {vdd}

* Middlebrook's double injection at each break: vz (0 V, so the loop stays closed at DC)
* from b to a, iz into b. Each case has its own bias so that no injection reaches another.
* case off: all phases low through 50 ohm
xb_off vt_off vc_off vdd 0 bias
xl_off rfp_off rfn_off 0 rfload
Rq1_off 0 p1_off 50
Rq2_off 0 p2_off 50
Rq3_off 0 p3_off 50
Rq4_off 0 p4_off 50
xf_off rfp_off rfn_off p1_off p2_off p3_off p4_off vt_off vc_off a_off b_off vdd 0 core_brk
vz_off b_off a_off dc 0 ac 1
iz_off 0 b_off dc 0 ac 0

* case p1on: p1 high through 50 ohm, the others low: b1, b3 on the loaded RF lines
xb_p1 vt_p1 vc_p1 vdd 0 bias
xl_p1 rfp_p1 rfn_p1 0 rfload
Rq1_p1 phi p1_p1 50
Rq2_p1 0 p2_p1 50
Rq3_p1 0 p3_p1 50
Rq4_p1 0 p4_p1 50
xf_p1 rfp_p1 rfn_p1 p1_p1 p2_p1 p3_p1 p4_p1 vt_p1 vc_p1 a_p1 b_p1 vdd 0 core_brk
vz_p1 b_p1 a_p1 dc 0 ac 1
iz_p1 0 b_p1 dc 0 ac 0

* case run: all four phases high through 50 ohm, so every b node sits on both loaded lines
* and the common mode sees their 2 nF; while the phases run, the loop (far below f0) sees
* this average
xb_run vt_run vc_run vdd 0 bias
xl_run rfp_run rfn_run 0 rfload
Rq1_run phi p1_run 50
Rq2_run phi p2_run 50
Rq3_run phi p3_run 50
Rq4_run phi p4_run 50
xf_run rfp_run rfn_run p1_run p2_run p3_run p4_run vt_run vc_run a_run b_run vdd 0 core_brk
vz_run b_run a_run dc 0 ac 1
iz_run 0 b_run dc 0 ac 0

* case replica: clkref, strobe and chop low through 50 ohm (strongarm in reset). An AC
* analysis has no clock, so cal_brk puts each sc_resistor's mean conductance f_ref C_ref
* (a 2.32 kohm rppd) in its place; with a static clock the replica outputs would rail.
* It holds for loop frequencies well below f_ref = 40 MHz.
xb_rep vt_rep vc_rep vdd 0 bias
Rck_rep 0 ck_rep 50
Rst_rep 0 st_rep 50
Rch_rep 0 ch_rep 50
xr_rep vt_rep vc_rep ck_rep st_rep ch_rep a_rep b_rep vdd 0 cal_brk
vz_rep b_rep a_rep dc 0 ac 1
iz_rep 0 b_rep dc 0 ac 0

* rshunt: 1 Tohm from every node to ground (1 pA per volt, far below any bias current here).
* The RF lines and baseband nodes have no DC path but the switches and the cmfb loop; without
* it the operating point fails Newton, gmin and source stepping at slow_cold and only the
* transient fallback lands, at a point that is not settled. With it source stepping converges.
.options method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
* each loop's common-mode error at its operating point, the mean of the sensed nodes less
* vcm: with --samples, the loops' input-referred mismatch
op
let cm_off_mv = 1000*((v(xf_off.b1) + v(xf_off.b2) + v(xf_off.b3) + v(xf_off.b4))/4 - v(vc_off))
let cm_p1on_mv = 1000*((v(xf_p1.b1) + v(xf_p1.b2) + v(xf_p1.b3) + v(xf_p1.b4))/4 - v(vc_p1))
let cm_run_mv = 1000*((v(xf_run.b1) + v(xf_run.b2) + v(xf_run.b3) + v(xf_run.b4))/4 - v(vc_run))
let cm_replica_mv = 1000*((v(xr_rep.rop) + v(xr_rep.ron))/2 - v(vc_rep))
print cm_off_mv
print cm_p1on_mv
print cm_run_mv
print cm_replica_mv
* run 1: voltage injection, Tv = -v(a)/v(b)
ac dec 20 10 10g
let tv_off = -v(a_off)/v(b_off)
let tv_p1 = -v(a_p1)/v(b_p1)
let tv_run = -v(a_run)/v(b_run)
let tv_rep = -v(a_rep)/v(b_rep)
alter @vz_off[acmag] = 0
alter @vz_p1[acmag] = 0
alter @vz_run[acmag] = 0
alter @vz_rep[acmag] = 0
alter @iz_off[acmag] = 1
alter @iz_p1[acmag] = 1
alter @iz_run[acmag] = 1
alter @iz_rep[acmag] = 1
* run 2: current injection, Ti = i_driver/i_load = i(vz)/(1 - i(vz))
ac dec 20 10 10g
let ti_off = i(vz_off)/(1 - i(vz_off))
let ti_p1 = i(vz_p1)/(1 - i(vz_p1))
let ti_run = i(vz_run)/(1 - i(vz_run))
let ti_rep = i(vz_rep)/(1 - i(vz_rep))
* L = (Tv Ti - 1)/(Tv + Ti + 2)
let l_off = (ac1.tv_off*ti_off - 1)/(ac1.tv_off + ti_off + 2)
let l_p1 = (ac1.tv_p1*ti_p1 - 1)/(ac1.tv_p1 + ti_p1 + 2)
let l_run = (ac1.tv_run*ti_run - 1)/(ac1.tv_run + ti_run + 2)
let l_rep = (ac1.tv_rep*ti_rep - 1)/(ac1.tv_rep + ti_rep + 2)
set wr_vecnames
set wr_singlescale
let lr = real(l_off)
let li = imag(l_off)
* for meas.cmfb: frequency, real and imaginary loop gain
wrdata cmfb_off.txt lr li
let lr = real(l_p1)
let li = imag(l_p1)
wrdata cmfb_p1on.txt lr li
let lr = real(l_run)
let li = imag(l_run)
wrdata cmfb_run.txt lr li
let lr = real(l_rep)
let li = imag(l_rep)
wrdata cmfb_replica.txt lr li
.endc
.end
