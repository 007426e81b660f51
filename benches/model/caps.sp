* Baseband and compensation node capacitance
Vdd vdd 0 {vdd}
* a bb_cap unit at vdd/4
Vb tb 0 dc {vdd/4} ac 1
xbb tb 0 bb_cap
* the switch bank with every gate low; the compensation node driven through 1 ohm,
* the lines and b nodes at vdd/4
Vbb bq 0 {vdd/4}
xsw bq bq 0 0 0 0 bq bq bq bq 0 switch_bank
Vc tc 0 dc {vdd/4} ac 1
Rc tc xsw.cp 1
.ac lin 1 100meg 100meg
.control
set num_threads=1
run
let cbb = -imag(i(vb))/(2*pi*100e6)
let cc = -imag(i(vc))/(2*pi*100e6)
echo "c_bb $&cbb" > caps.txt
echo "c_c $&cc" >> caps.txt
.endc
.end
