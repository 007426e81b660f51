* cal_temp: a slice's G_m at a fixed code at -40 and 85 C
* The kit corner stays; only the temperature moves: what a code calibrated at one end of
* the range gives at the other.
.param code=28
Vdd vdd 0 {vdd}
* iref 10 uA with 1 Mohm beside it (it starts bias_dac's reference); the code's bits from
* the rails through 1 kohm: 28, then 8 and 50 (near the fast and the slow corners' codes)
Iref 0 iref 10u
Rir iref 0 1meg
Vcn cn 0 {code}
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
* probe: outputs held at vdd/4; the loads' gate at any level that keeps them saturated
Vcm cm 0 {vdd/4}
Vip ip cm 0
Vin in cm 0
Vop op cm 0
Von on cm 0
Vct ct 0 0.45
xg ip in op on vtail ct vdd 0 gm_slice

.control
set num_threads=1
* G_m at code c, cold and hot: four operating points (+ and - at each end), each its own plot
foreach c 28 8 50
  alter vcn dc = $c
  option temp=-40
  alter vip dc = 2.5m
  alter vin dc = -2.5m
  op
  set pc1 = $curplot
  alter vip dc = -2.5m
  alter vin dc = 2.5m
  op
  set pc2 = $curplot
  option temp=85
  alter vip dc = 2.5m
  alter vin dc = -2.5m
  op
  set ph1 = $curplot
  alter vip dc = -2.5m
  alter vin dc = 2.5m
  op
  set ph2 = $curplot
  let gc = ({$pc1}.vop#branch - {$pc1}.von#branch - {$pc2}.vop#branch + {$pc2}.von#branch)/10m
  let gh = ({$ph1}.vop#branch - {$ph1}.von#branch - {$ph2}.vop#branch + {$ph2}.von#branch)/10m
  let gcm = gc*1e3
  let ghm = gh*1e3
  let drift = 100*(gh/gc - 1)
  if $c = 28
    echo "gm_cold_ms = $&gcm"
    echo "gm_hot_ms = $&ghm"
    echo "gm_drift_pct = $&drift"
  else
    echo "gm_drift_code{$c}_pct = $&drift"
  end
end
.endc
.end
