* held: the logic's outputs held by the bench
* as sar_io drives them: the DAC at code, strobe and chop low, done from t_en
.subckt held d0 d1 d2 d3 d4 d5 strobe chop done vdd vss params: t_en=5n code=32
* bit k of code
.param b0={floor(code/1) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
* each buffer's input tied to a rail through 1 kohm (the other rail's resistor 1e12)
Rh0 vdd t0 {1k + (1 - b0)*1e12}
Rl0 t0 vss {1k + b0*1e12}
Rh1 vdd t1 {1k + (1 - b1)*1e12}
Rl1 t1 vss {1k + b1*1e12}
Rh2 vdd t2 {1k + (1 - b2)*1e12}
Rl2 t2 vss {1k + b2*1e12}
Rh3 vdd t3 {1k + (1 - b3)*1e12}
Rl3 t3 vss {1k + b3*1e12}
Rh4 vdd t4 {1k + (1 - b4)*1e12}
Rl4 t4 vss {1k + b4*1e12}
Rh5 vdd t5 {1k + (1 - b5)*1e12}
Rl5 t5 vss {1k + b5*1e12}
Rlo tlo vss 1k
xb0 d0 t0 vdd vss sg13g2_buf_1
xb1 d1 t1 vdd vss sg13g2_buf_1
xb2 d2 t2 vdd vss sg13g2_buf_1
xb3 d3 t3 vdd vss sg13g2_buf_1
xb4 d4 t4 vdd vss sg13g2_buf_1
xb5 d5 t5 vdd vss sg13g2_buf_1
xbs strobe tlo vdd vss sg13g2_buf_1
xbc chop tlo vdd vss sg13g2_buf_1
Ven ens vss pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en_in 50
xbd done en_in vdd vss sg13g2_buf_1
.ends held
