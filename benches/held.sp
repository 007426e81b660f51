* held: the logic's outputs held by the bench
* as sar_io drives them: code 32, strobe and chop low, done from t_en
.subckt held d0 d1 d2 d3 d4 d5 strobe chop done vdd vss params: t_en=5n
Rhi vdd thi 1k
Rlo tlo vss 1k
xb0 d0 tlo vdd vss sg13g2_buf_1
xb1 d1 tlo vdd vss sg13g2_buf_1
xb2 d2 tlo vdd vss sg13g2_buf_1
xb3 d3 tlo vdd vss sg13g2_buf_1
xb4 d4 tlo vdd vss sg13g2_buf_1
xb5 d5 thi vdd vss sg13g2_buf_1
xbs strobe tlo vdd vss sg13g2_buf_1
xbc chop tlo vdd vss sg13g2_buf_1
Ven ens vss pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
Ren ens en_in 50
xbd done en_in vdd vss sg13g2_buf_1
.ends held
