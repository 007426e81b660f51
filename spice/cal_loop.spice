* Calibration loop
.subckt cal_loop vtail vcm clkref strobe chop cmp vdd vss

* --- non-overlapping clocks from clkref (kit cells) ---
* ck1 (clkref high) charges C_ref from a test leg, ck2 (clkref low) dumps it onto an output
xiref  crn  clkref vdd vss sg13g2_inv_1
xn1    na   crn ck2d vdd vss sg13g2_nor2_1
xn2    nb   clkref ck1d vdd vss sg13g2_nor2_1
* buf_2 drives the two 20 um switch gates of each phase (ck2 also the two 2 um holds)
xb1    ck1  na vdd vss sg13g2_buf_2
xb2    ck2  nb vdd vss sg13g2_buf_2
* feedback taps for the non-overlap gap (about 0.1 ns)
xd1    ck1d ck1 vdd vss sg13g2_buf_1
xd2    ck2d ck2 vdd vss sg13g2_buf_1
* comparator clock: ck1 AND strobe, so it fires after ck2 has opened and the hold is set
xis    stn  strobe vdd vss sg13g2_inv_1
xi1    ck1n ck1 vdd vss sg13g2_inv_1
xnc    cclk ck1n stn vdd vss sg13g2_nor2_1

* --- test legs: vdd - 28.7k - hi - 6k - lo - 8.45k - vss (rppd, w = 1 um) ---
* Loaded by the two 2.43 kohm SC resistors toward vcm, hi and lo sit near vcm +- 30 mV.
* 6 kohm rather than 10: the replica's compression at the test voltage grows at fast_cold,
* and at +-50 mV it put that corner's calibration one code high (+4.8 %, doc/failures.md)
xrt vdd hi vss rppd w=1u l=110u m=1 b=0
xrm hi  lo vss rppd w=1u l=22.9u m=1 b=0
xrb lo  vss vss rppd w=1u l=32.2u m=1 b=0
* About 44 pF on each leg: each C_ref packet moves it and the divider relaxes it almost
* linearly, so C_ref takes hi - lo 1.5 to 3.6 % below the mean that the replica sees
* (slow_cold the most); the replica's own compression at the test voltage lies the other
* way. The reservoirs are PMOS capacitors (gate on the leg, channel at vdd, inverted at 0.25
* to 0.35 V): 380/5 um in 76 fingers, about 22 pF each; 5 um fingers keep the channel's
* series resistance near 20 ohm a leg. Their size sets that sag (doc/failures.md).
xchi1 vdd hi vdd vdd sg13_lv_pmos w=380u l=5u ng=76 m=1
xchi2 vdd hi vdd vdd sg13_lv_pmos w=380u l=5u ng=76 m=1
xclo1 vdd lo vdd vdd sg13_lv_pmos w=380u l=5u ng=76 m=1
xclo2 vdd lo vdd vdd sg13_lv_pmos w=380u l=5u ng=76 m=1

* --- chop mux: tp = chop ? lo : hi, tn = chop ? hi : lo (4/0.13 um NMOS, gates at vdd) ---
* chop swaps only the test polarity; the logic inverts cmp while chop is high, so the
* mean of the two searches cancels the replica's and the comparator's offsets
xic  chn chop vdd vss sg13g2_inv_1
xm1 hi chn tp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xm2 lo chop tp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xm3 lo chn tn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xm4 hi chop tn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* SC feeds, the same selection: fp follows tp, fn follows tn. 20/0.13 um: with the SC's own
* switch the charging path is under 200 ohm (tau 2 ns, 5.5 tau in ck1 at slow_cold)
xm5 hi chn fp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xm6 lo chop fp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xm7 lo chn fn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xm8 hi chop fn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1

* --- replica: one gm_slice, its own cmfb, output capacitors ---
* Each output meets one sc_resistor fed from the opposite leg: the outputs balance at vcm
* when G_rep = f_ref C_ref (the 8-slice cells then carry 8 f_ref C_ref), and their
* difference is Vd (G_rep R_sc - 1), 1 mV per 1 % of error
xrep tp tn rop ron vtail vctlr vdd vss gm_slice
xcmr rop ron rop ron vcm vctlr vdd vss cmfb
* 8 units (7.8 pF) a side: C_out/(C_out + C_ref) = 0.44 a cycle settles a step to 4 % in
* 4 cycles, and the replica current ramps an output by only 2.5 mV/ns while C_ref is away.
xco1 rop vss cap_cmim w=25.5u l=25.5u m=1
xco2 rop vss cap_cmim w=25.5u l=25.5u m=1
xco3 rop vss cap_cmim w=25.5u l=25.5u m=1
xco4 rop vss cap_cmim w=25.5u l=25.5u m=1
xco5 rop vss cap_cmim w=25.5u l=25.5u m=1
xco6 rop vss cap_cmim w=25.5u l=25.5u m=1
xco7 rop vss cap_cmim w=25.5u l=25.5u m=1
xco8 rop vss cap_cmim w=25.5u l=25.5u m=1
xcn1 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn2 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn3 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn4 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn5 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn6 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn7 ron vss cap_cmim w=25.5u l=25.5u m=1
xcn8 ron vss cap_cmim w=25.5u l=25.5u m=1

* --- switched-capacitor resistors, each fed from the leg opposite its output's input ---
* They take their charge through the mux of their own (xm5..xm8): the replica's inputs
* carry no current, so they see the legs without the packets' drops
xscp fn rop ck1 ck2 vss sc_resistor
xscn fp ron ck1 ck2 vss sc_resistor

* The balance holds on the C_ref plates when ck2 opens; after it the replica keeps ramping
* the outputs (about 3 % of G_m per ns), so the comparator reads a held copy.
* --- hold: a tenth of each dump path (2/0.13 um on ck2 against 20/0.13 um, one unit
* against ten), so the held value follows the output with C_ref's lag ---
xhp rop ck2 hp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhn ron ck2 hn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xchp hp vss cap_cmim w=25.5u l=25.5u m=1
xchn hn vss cap_cmim w=25.5u l=25.5u m=1

* --- comparator: cmp = 1 when hp > hn (replica too strong while chop = 0) ---
* fires on ck1 AND strobe, after the hold; its SR latch holds cmp until the logic samples
* it at clkref's falling edge
xcmp hp hn cclk cmp cmpn vdd vss strongarm
* wire estimates: outputs, held nodes and the clock nets
cw1 rop vss 30f
cw2 ron vss 30f
cw5 hp vss 2f
cw6 hn vss 2f
cw7 fp vss 20f
cw8 fn vss 20f
cw3 ck1 vss 20f
cw4 ck2 vss 20f
.ends cal_loop
