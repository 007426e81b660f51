* fixture: the filter's bench surroundings
* rf_fixture: the RF source and LNA load of the filter, and a thru arm
.subckt rf_fixture ep en rfp rfn lp ln tlp tln
* filter arm
Rsp ep sp 50
Csp sp rfp 1n
Rsn en sn 50
Csn sn rfn 1n
Cgp rfp 0 0.3p
Ccp rfp lp 20p
Rlp lp 0 5k
Cgn rfn 0 0.3p
Ccn rfn ln 20p
Rln ln 0 5k
* thru arm
Rtp ep tsp 50
Ctp tsp tp 1n
Rtn en tsn 50
Ctn tsn tn 1n
Ctgp tp 0 0.3p
Ctcp tp tlp 20p
Rtlp tlp 0 5k
Ctgn tn 0 0.3p
Ctcn tn tln 20p
Rtln tln 0 5k
* the thru line has no DC path through its capacitors: 1 Gohm sets its level
Rtdp tp 0 1g
Rtdn tn 0 1g
.ends rf_fixture

* fixture: rf_fixture with the filter's clocks and iref
.subckt fixture ep en rfp rfn lp ln tlp tln clk2x clkref iref params: t_ck=0.2n t_ref=12.5n
xrf ep en rfp rfn lp ln tlp tln rf_fixture
* clk2x held low until t_ck: a late clock, and no phase edges before done
* clocks
Vck2 ck2s 0 pulse(0 {vdd} {t_ck} 30p 30p {0.25/f0-30p} {0.5/f0})
Rck2 ck2s clk2x 50
Vckr ckrs 0 pulse(0 {vdd} {t_ref} 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
* iref
Iref 0 iref 10u
Rir iref 0 1meg
.ends fixture
