# Worst setup and hold slack of the routed sar_cal at one corner
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design sar_cal
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
# the 5 % derate again, whatever the written SDC kept
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
