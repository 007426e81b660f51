* SAR logic in ngspice
* The including deck defines the model sar_vl (d_cosim), since only it knows where the
* build put the Icarus image:
*   .model sar_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal_cosim.vvp"]
.subckt sar_io clk rst_n cmp d0 d1 d2 d3 d4 d5 done strobe chop vdd vss
* one threshold, no unknown band: a time point inside a band clocked the logic twice
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
* out_undef=0: an output the logic has not yet set reads 0 V (see the d5 inverter below)
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
ain [clk rst_n cmp] [lclk lrst lcmp] sar_in
asar [lclk lrst lcmp] [l5n l4 l3 l2 l1 l0 ldone lstrobe lchop] sar_vl
aout [l0 l1 l2 l3 l4 l5n ldone lstrobe lchop] [q0 q1 q2 q3 q4 q5n qdone qstrobe qchop] sar_out
* kit buffers: the logic's outputs reach the DAC switches and the loop through real gates
xb0 d0 q0 vdd vss sg13g2_buf_1
xb1 d1 q1 vdd vss sg13g2_buf_1
xb2 d2 q2 vdd vss sg13g2_buf_1
xb3 d3 q3 vdd vss sg13g2_buf_1
xb4 d4 q4 vdd vss sg13g2_buf_1
* d5 leaves the logic inverted (see rtl/sar_cal_cosim.sv): a kit inverter turns it back
xb5 d5 q5n vdd vss sg13g2_inv_1
xbd done qdone vdd vss sg13g2_buf_1
xbs strobe qstrobe vdd vss sg13g2_buf_1
xbc chop qchop vdd vss sg13g2_buf_1
.ends sar_io
