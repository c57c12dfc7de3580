* Capacitor DAC

.subckt cdac TOPP TOPN DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS VREF VDD VSS

* P side, bit 3
* The P group is 7.5 units and the N group 8.5, so whichever side moves after the sign
* decision, every later threshold drops by another half LSB.
XCP3_0 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_1 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_2 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_3 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_4 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_5 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_6 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP3_H TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XSP3 BOTP3 DACP3 VREF VDD VSS dac_switch

* P side, bit 2
XCP2_0 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP2_1 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP2_2 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP2_3 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSP2 BOTP2 DACP2 VREF VDD VSS dac_switch

* P side, bits 1 and 0
XCP1_0 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCP1_1 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSP1 BOTP1 DACP1 VREF VDD VSS dac_switch
XCP0_0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSP0 BOTP0 DACP0 VREF VDD VSS dac_switch

* P side, dummy and offset twin
* Hold both at VREF through their own switches. Each side then has the same
* plates (15 units, two of 2.5 um and two of 1.7 um), so that TOPP and TOPN see
* the same capacitance and switch diffusion at every corner.
XCPD_0 TOPP BOTPD sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCPD_H TOPP BOTPD sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XCPD_Q TOPP BOTPD sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XSPD BOTPD VSS VREF VDD VSS dac_switch
XCPO TOPP BOTPO sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XSPO BOTPO VSS VREF VDD VSS dac_switch

* N side, bit 3
XCN3_0 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_1 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_2 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_3 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_4 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_5 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_6 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_7 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN3_H TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XSN3 BOTN3 DACN3 VREF VDD VSS dac_switch

* N side, bit 2
XCN2_0 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN2_1 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN2_2 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN2_3 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSN2 BOTN2 DACN2 VREF VDD VSS dac_switch

* N side, bits 1 and 0
XCN1_0 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XCN1_1 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSN1 BOTN1 DACN1 VREF VDD VSS dac_switch
XCN0_0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6
XSN0 BOTN0 DACN0 VREF VDD VSS dac_switch

* N side, dummy and offset capacitor
* The dummy is 0.75 units, so that both sides hold 16.5 units as before.
* The offset plate is a quarter unit (1.7 um), switched before the sign decision.
XCND_H TOPN BOTND sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XCND_Q TOPN BOTND sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XSND BOTND VSS VREF VDD VSS dac_switch
XCNO TOPN BOTNO sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
XSNO BOTNO DOFS VREF VDD VSS dac_switch

* VREF decoupling
* Use MIM rather than a MOS gate, because VREF sits below the nfet threshold
* and would leave an nfet capacitor depleted. Each plate is kept at 20 um, the
* largest side that the kit rules allow.
XCREF0 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends cdac
