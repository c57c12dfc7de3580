* Leakage of one inv_1 and one dfrtp_1 in every Liberty input state

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge=100p

* inverter, A low and A high, each on its own supply source
vpwr_inv_a0 pwr_inv_a0 0 {vdd}
vin_inv_a0 a_inv_a0_src 0 0
rin_inv_a0 a_inv_a0_src a_inv_a0 200
xinv_a0 a_inv_a0 0 0 pwr_inv_a0 pwr_inv_a0 y_inv_a0 sky130_fd_sc_hd__inv_1

vpwr_inv_a1 pwr_inv_a1 0 {vdd}
vin_inv_a1 a_inv_a1_src 0 {vdd}
rin_inv_a1 a_inv_a1_src a_inv_a1 200
xinv_a1 a_inv_a1 0 0 pwr_inv_a1 pwr_inv_a1 y_inv_a1 sky130_fd_sc_hd__inv_1

* flip-flops, one per state, each on its own supply source
* Every flop is reset, released where its state has RESET_B high, clocked at 4 ns with D equal to
* its Q, and then set to its CLK, D and RESET_B by 8 ns. Q follows the state from there on.
* !RESET_B&!CLK&!D&!Q
vpwr_r0c0d0q0 pwr_r0c0d0q0 0 {vdd}
vrst_r0c0d0q0 rst_r0c0d0q0_src 0 0
vclk_r0c0d0q0 clk_r0c0d0q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r0c0d0q0 d_r0c0d0q0_src 0 0
rrst_r0c0d0q0 rst_r0c0d0q0_src rst_r0c0d0q0 200
rclk_r0c0d0q0 clk_r0c0d0q0_src clk_r0c0d0q0 200
rd_r0c0d0q0 d_r0c0d0q0_src d_r0c0d0q0 200
xff_r0c0d0q0 clk_r0c0d0q0 d_r0c0d0q0 rst_r0c0d0q0 0 0 pwr_r0c0d0q0 pwr_r0c0d0q0 q_r0c0d0q0 sky130_fd_sc_hd__dfrtp_1

* !RESET_B&!CLK&D&!Q
vpwr_r0c0d1q0 pwr_r0c0d1q0 0 {vdd}
vrst_r0c0d1q0 rst_r0c0d1q0_src 0 0
vclk_r0c0d1q0 clk_r0c0d1q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r0c0d1q0 d_r0c0d1q0_src 0 pwl(0 0 8n 0 {8n+edge} {vdd})
rrst_r0c0d1q0 rst_r0c0d1q0_src rst_r0c0d1q0 200
rclk_r0c0d1q0 clk_r0c0d1q0_src clk_r0c0d1q0 200
rd_r0c0d1q0 d_r0c0d1q0_src d_r0c0d1q0 200
xff_r0c0d1q0 clk_r0c0d1q0 d_r0c0d1q0 rst_r0c0d1q0 0 0 pwr_r0c0d1q0 pwr_r0c0d1q0 q_r0c0d1q0 sky130_fd_sc_hd__dfrtp_1

* !RESET_B&CLK&!D&!Q
vpwr_r0c1d0q0 pwr_r0c1d0q0 0 {vdd}
vrst_r0c1d0q0 rst_r0c1d0q0_src 0 0
vclk_r0c1d0q0 clk_r0c1d0q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r0c1d0q0 d_r0c1d0q0_src 0 0
rrst_r0c1d0q0 rst_r0c1d0q0_src rst_r0c1d0q0 200
rclk_r0c1d0q0 clk_r0c1d0q0_src clk_r0c1d0q0 200
rd_r0c1d0q0 d_r0c1d0q0_src d_r0c1d0q0 200
xff_r0c1d0q0 clk_r0c1d0q0 d_r0c1d0q0 rst_r0c1d0q0 0 0 pwr_r0c1d0q0 pwr_r0c1d0q0 q_r0c1d0q0 sky130_fd_sc_hd__dfrtp_1

* !RESET_B&CLK&D&!Q
vpwr_r0c1d1q0 pwr_r0c1d1q0 0 {vdd}
vrst_r0c1d1q0 rst_r0c1d1q0_src 0 0
vclk_r0c1d1q0 clk_r0c1d1q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r0c1d1q0 d_r0c1d1q0_src 0 pwl(0 0 8n 0 {8n+edge} {vdd})
rrst_r0c1d1q0 rst_r0c1d1q0_src rst_r0c1d1q0 200
rclk_r0c1d1q0 clk_r0c1d1q0_src clk_r0c1d1q0 200
rd_r0c1d1q0 d_r0c1d1q0_src d_r0c1d1q0 200
xff_r0c1d1q0 clk_r0c1d1q0 d_r0c1d1q0 rst_r0c1d1q0 0 0 pwr_r0c1d1q0 pwr_r0c1d1q0 q_r0c1d1q0 sky130_fd_sc_hd__dfrtp_1

* RESET_B&!CLK&!D&!Q
vpwr_r1c0d0q0 pwr_r1c0d0q0 0 {vdd}
vrst_r1c0d0q0 rst_r1c0d0q0_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c0d0q0 clk_r1c0d0q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r1c0d0q0 d_r1c0d0q0_src 0 0
rrst_r1c0d0q0 rst_r1c0d0q0_src rst_r1c0d0q0 200
rclk_r1c0d0q0 clk_r1c0d0q0_src clk_r1c0d0q0 200
rd_r1c0d0q0 d_r1c0d0q0_src d_r1c0d0q0 200
xff_r1c0d0q0 clk_r1c0d0q0 d_r1c0d0q0 rst_r1c0d0q0 0 0 pwr_r1c0d0q0 pwr_r1c0d0q0 q_r1c0d0q0 sky130_fd_sc_hd__dfrtp_1

* RESET_B&!CLK&!D&Q
vpwr_r1c0d0q1 pwr_r1c0d0q1 0 {vdd}
vrst_r1c0d0q1 rst_r1c0d0q1_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c0d0q1 clk_r1c0d0q1_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r1c0d0q1 d_r1c0d0q1_src 0 pwl(0 {vdd} 8n {vdd} {8n+edge} 0)
rrst_r1c0d0q1 rst_r1c0d0q1_src rst_r1c0d0q1 200
rclk_r1c0d0q1 clk_r1c0d0q1_src clk_r1c0d0q1 200
rd_r1c0d0q1 d_r1c0d0q1_src d_r1c0d0q1 200
xff_r1c0d0q1 clk_r1c0d0q1 d_r1c0d0q1 rst_r1c0d0q1 0 0 pwr_r1c0d0q1 pwr_r1c0d0q1 q_r1c0d0q1 sky130_fd_sc_hd__dfrtp_1

* RESET_B&!CLK&D&!Q
vpwr_r1c0d1q0 pwr_r1c0d1q0 0 {vdd}
vrst_r1c0d1q0 rst_r1c0d1q0_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c0d1q0 clk_r1c0d1q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r1c0d1q0 d_r1c0d1q0_src 0 pwl(0 0 8n 0 {8n+edge} {vdd})
rrst_r1c0d1q0 rst_r1c0d1q0_src rst_r1c0d1q0 200
rclk_r1c0d1q0 clk_r1c0d1q0_src clk_r1c0d1q0 200
rd_r1c0d1q0 d_r1c0d1q0_src d_r1c0d1q0 200
xff_r1c0d1q0 clk_r1c0d1q0 d_r1c0d1q0 rst_r1c0d1q0 0 0 pwr_r1c0d1q0 pwr_r1c0d1q0 q_r1c0d1q0 sky130_fd_sc_hd__dfrtp_1

* RESET_B&!CLK&D&Q
vpwr_r1c0d1q1 pwr_r1c0d1q1 0 {vdd}
vrst_r1c0d1q1 rst_r1c0d1q1_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c0d1q1 clk_r1c0d1q1_src 0 pwl(0 0 4n 0 {4n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vd_r1c0d1q1 d_r1c0d1q1_src 0 {vdd}
rrst_r1c0d1q1 rst_r1c0d1q1_src rst_r1c0d1q1 200
rclk_r1c0d1q1 clk_r1c0d1q1_src clk_r1c0d1q1 200
rd_r1c0d1q1 d_r1c0d1q1_src d_r1c0d1q1 200
xff_r1c0d1q1 clk_r1c0d1q1 d_r1c0d1q1 rst_r1c0d1q1 0 0 pwr_r1c0d1q1 pwr_r1c0d1q1 q_r1c0d1q1 sky130_fd_sc_hd__dfrtp_1

* RESET_B&CLK&!D&!Q
vpwr_r1c1d0q0 pwr_r1c1d0q0 0 {vdd}
vrst_r1c1d0q0 rst_r1c1d0q0_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c1d0q0 clk_r1c1d0q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r1c1d0q0 d_r1c1d0q0_src 0 0
rrst_r1c1d0q0 rst_r1c1d0q0_src rst_r1c1d0q0 200
rclk_r1c1d0q0 clk_r1c1d0q0_src clk_r1c1d0q0 200
rd_r1c1d0q0 d_r1c1d0q0_src d_r1c1d0q0 200
xff_r1c1d0q0 clk_r1c1d0q0 d_r1c1d0q0 rst_r1c1d0q0 0 0 pwr_r1c1d0q0 pwr_r1c1d0q0 q_r1c1d0q0 sky130_fd_sc_hd__dfrtp_1

* RESET_B&CLK&!D&Q
vpwr_r1c1d0q1 pwr_r1c1d0q1 0 {vdd}
vrst_r1c1d0q1 rst_r1c1d0q1_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c1d0q1 clk_r1c1d0q1_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r1c1d0q1 d_r1c1d0q1_src 0 pwl(0 {vdd} 8n {vdd} {8n+edge} 0)
rrst_r1c1d0q1 rst_r1c1d0q1_src rst_r1c1d0q1 200
rclk_r1c1d0q1 clk_r1c1d0q1_src clk_r1c1d0q1 200
rd_r1c1d0q1 d_r1c1d0q1_src d_r1c1d0q1 200
xff_r1c1d0q1 clk_r1c1d0q1 d_r1c1d0q1 rst_r1c1d0q1 0 0 pwr_r1c1d0q1 pwr_r1c1d0q1 q_r1c1d0q1 sky130_fd_sc_hd__dfrtp_1

* RESET_B&CLK&D&!Q
vpwr_r1c1d1q0 pwr_r1c1d1q0 0 {vdd}
vrst_r1c1d1q0 rst_r1c1d1q0_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c1d1q0 clk_r1c1d1q0_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r1c1d1q0 d_r1c1d1q0_src 0 pwl(0 0 8n 0 {8n+edge} {vdd})
rrst_r1c1d1q0 rst_r1c1d1q0_src rst_r1c1d1q0 200
rclk_r1c1d1q0 clk_r1c1d1q0_src clk_r1c1d1q0 200
rd_r1c1d1q0 d_r1c1d1q0_src d_r1c1d1q0 200
xff_r1c1d1q0 clk_r1c1d1q0 d_r1c1d1q0 rst_r1c1d1q0 0 0 pwr_r1c1d1q0 pwr_r1c1d1q0 q_r1c1d1q0 sky130_fd_sc_hd__dfrtp_1

* RESET_B&CLK&D&Q
vpwr_r1c1d1q1 pwr_r1c1d1q1 0 {vdd}
vrst_r1c1d1q1 rst_r1c1d1q1_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vclk_r1c1d1q1 clk_r1c1d1q1_src 0 pwl(0 0 4n 0 {4n+edge} {vdd})
vd_r1c1d1q1 d_r1c1d1q1_src 0 {vdd}
rrst_r1c1d1q1 rst_r1c1d1q1_src rst_r1c1d1q1 200
rclk_r1c1d1q1 clk_r1c1d1q1_src clk_r1c1d1q1 200
rd_r1c1d1q1 d_r1c1d1q1_src d_r1c1d1q1 200
xff_r1c1d1q1 clk_r1c1d1q1 d_r1c1d1q1 rst_r1c1d1q1 0 0 pwr_r1c1d1q1 pwr_r1c1d1q1 q_r1c1d1q1 sky130_fd_sc_hd__dfrtp_1

.tran 100p 200n

.control
save vpwr_inv_a0#branch vpwr_inv_a1#branch y_inv_a0 y_inv_a1
+ vpwr_r0c0d0q0#branch vpwr_r0c0d1q0#branch vpwr_r0c1d0q0#branch vpwr_r0c1d1q0#branch
+ vpwr_r1c0d0q0#branch vpwr_r1c0d0q1#branch vpwr_r1c0d1q0#branch vpwr_r1c0d1q1#branch
+ vpwr_r1c1d0q0#branch vpwr_r1c1d0q1#branch vpwr_r1c1d1q0#branch vpwr_r1c1d1q1#branch
+ q_r0c0d0q0 q_r0c0d1q0 q_r0c1d0q0 q_r0c1d1q0 q_r1c0d0q0 q_r1c0d0q1
+ q_r1c0d1q0 q_r1c0d1q1 q_r1c1d0q0 q_r1c1d0q1 q_r1c1d1q0 q_r1c1d1q1
run
write leakage.raw all
.endc

.end
