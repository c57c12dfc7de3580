* d_cosim wrapper in the form of benches/include/sar_control_cosim.spice, cut down

.subckt sar_control CLK RST_N D0 D1 Q0 Q1 VDDL VSS
xin_CLK CLK VSS VSS VDDL VDDL in_CLK sky130_fd_sc_hd__buf_1
xin_RST_N RST_N VSS VSS VDDL VDDL in_RST_N sky130_fd_sc_hd__buf_1
xin_D0 D0 VSS VSS VDDL VDDL in_D0 sky130_fd_sc_hd__buf_1
xin_D1 D1 VSS VSS VDDL VDDL in_D1 sky130_fd_sc_hd__buf_1
xout_Q0 out_Q0 VSS VSS VDDL VDDL Q0 sky130_fd_sc_hd__buf_2
xout_Q1 out_Q1 VSS VSS VDDL VDDL Q1 sky130_fd_sc_hd__buf_4
.ends sar_control
