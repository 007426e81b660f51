* Calibration loop at code 32
.include $ROOT/spice/cal_loop.spice
* the DAC at code 32 from the rails through 1 kohm; iref 10 uA with 1 Mohm beside it
Vdd vdd 0 {vdd}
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

* clkref through 50 ohm, 30 ps edges; strobe and chop low (comparator idle)
Vckr ckrs 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
Rckr ckrs clkref 50
Rst strobe 0 1k
Rch chop 0 1k
xcal vtail vcm clkref strobe chop cmp vdd 0 cal_loop

* C_ref: first switch on, second off, plate node ramped 0.25 -> 0.35 V in 0.1 us
Vk1 k1 0 {vdd}
Vra ra 0 pwl(0 0.25 0.3u 0.25 0.4u 0.35)
xscr ra 0 k1 0 0 sc_resistor

.options method=gear reltol=1e-3 klu
.tran 20p 0.4u 0 100p
.control
set num_threads=1
run
* test legs over the last eight clkref periods before the ramp
meas tran hi avg v(xcal.hi) from=0.1u to=0.3u
meas tran lo avg v(xcal.lo) from=0.1u to=0.3u
meas tran ir avg i(vra) from=0.32u to=0.39u
let cref = -ir/1e6
echo "v_test $&hi $&lo" > balance.txt
echo "c_ref $&cref" >> balance.txt
.endc
.end
