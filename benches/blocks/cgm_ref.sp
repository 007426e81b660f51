* Constant-G_m reference release
.param code=28 dv=30m t_stop=2u vich=0.5 vicl=0.4
* Three copies of bias_dac at code 28: vbn 30 mV high, 30 mV low, and off (vbn 0, vbp vdd)
* with the supply up. The loop's positive feedback must stay below unity gain: near the
* edge it would creep back or ring. meas.cgm_ref reads cgm_ref.txt and cgm_ref.par.

.subckt rig iref vdd vss params: code=28
* code from the rails through 1 kohm
V0 s0 vss {vdd*(code%2)}
V1 s1 vss {vdd*(floor(code/2)%2)}
V2 s2 vss {vdd*(floor(code/4)%2)}
V3 s3 vss {vdd*(floor(code/8)%2)}
V4 s4 vss {vdd*(floor(code/16)%2)}
V5 s5 vss {vdd*(floor(code/32)%2)}
R0 s0 d0 1k
R1 s1 d1 1k
R2 s2 d2 1k
R3 s3 d3 1k
R4 s4 d4 1k
R5 s5 d5 1k
xdac iref d0 d1 d2 d3 d4 d5 vtail vcm vdd vss bias_dac
* vtail load: 17 slices x 2 tails (20/0.5 um, 4 fingers each) in one device, channel inverted
xlt vdd vtail vdd vdd sg13_lv_pmos w=680u l=0.5u ng=136 m=1
cwt vtail vss 150f
.ends rig

* supply through its strap, iref 10 uA with 1 Mohm beside it (one each)
Vdd vdds 0 {vdd}
Rs vdds vdd 0.5
Irh 0 irh 10u
Rrh irh 0 1meg
Irl 0 irl 10u
Rrl irl 0 1meg
Irz 0 irz 10u
Rrz irz 0 1meg
xh irh vdd 0 rig code={code}
xl irl vdd 0 rig code={code}
xz irz vdd 0 rig code={code}

.ic v(xh.xdac.vbn)={vich} v(xl.xdac.vbn)={vicl} v(xz.xdac.vbn)=0 v(xz.xdac.vbp)={vdd}
.options method=gear reltol=1e-4 klu
.save v(xh.xdac.vbn) v(xl.xdac.vbn) v(xz.xdac.vbn) v(xh.xdac.vbp) v(xl.xdac.vbp) v(xz.xdac.vbp)
.csparam dvc={dv}
.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
* the settled operating point (.ic does not bear on op), then the displaced release
op
let vq = v(xh.xdac.vbn)
let vh = vq + dvc
let vl = vq - dvc
set vqs = $&vq
alterparam vich = $&vh
alterparam vicl = $&vl
reset
run
set wr_vecnames
set wr_singlescale
let vbn_hi = v(xh.xdac.vbn)
let vbn_lo = v(xl.xdac.vbn)
let vbp_hi = v(xh.xdac.vbp)
let vbp_lo = v(xl.xdac.vbp)
let vbn_off = v(xz.xdac.vbn)
let vbp_off = v(xz.xdac.vbp)
wrdata cgm_ref.txt vbn_hi vbn_lo vbn_off vbp_hi vbp_lo vbp_off
echo "vbn_op $vqs" > cgm_ref.par
echo "dv $&dvc" >> cgm_ref.par
echo "t_release 0" >> cgm_ref.par
.endc
.end
