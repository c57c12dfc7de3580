v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Voltage-divider-bias current-source 10T cell} -400 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MA1_d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MA1_g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MA1_s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MA1_b sig_type=std_logic lab=VSS}
T {long access: 0.4 uA at WL = 0.85 V, 2.6 mV sigma Vt} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MA2_d sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MA2_g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MA2_s sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MA2_b sig_type=std_logic lab=VSS}
T {matches MA1} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l_MN1_d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 250 0 0 {name=l_MN1_g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
T {driver: 8 fF of gate steadies the opposite node, 2 mV read bump} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l_MN2_d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 250 0 0 {name=l_MN2_g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 280 0 1 {name=l_MN2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
T {matches MN1} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l_MP1_d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l_MP1_g sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l_MP1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l_MP1_b sig_type=std_logic lab=VDD}
T {load, low Vt: 2 uA halfway through a write; in hold it carries 300x the diode current or more} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MP2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l_MP2_d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l_MP2_g sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l_MP2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l_MP2_b sig_type=std_logic lab=VDD}
T {matches MP1} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -250 0 0 {name=MD1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l_MD1_d sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l_MD1_g sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l_MD1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l_MD1_b sig_type=std_logic lab=VDD}
T {divider top: short diode, so the load gate recovers quickly after the wordline falls} -440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MD2 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l_MD2_d sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} -520 0 0 0 {name=l_MD2_g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} -480 30 0 1 {name=l_MD2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 0 0 1 {name=l_MD2_b sig_type=std_logic lab=VSS}
T {divider foot on WL: long, so 0.7 uA at VWL leaves the load gate near 0.6 V, 9 uA at VDD pulls it low} -440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MD3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l_MD3_d sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l_MD3_g sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l_MD3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l_MD3_b sig_type=std_logic lab=VDD}
T {as MD1} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MD4 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l_MD4_d sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l_MD4_g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l_MD4_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l_MD4_b sig_type=std_logic lab=VSS}
T {as MD2} 1160 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 400 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} -600 440 0 0 {name=p_BLB lab=BLB}
C {devices/ipin.sym} -600 480 0 0 {name=p_WL lab=WL}
C {devices/iopin.sym} -600 520 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -600 560 0 0 {name=p_VSS lab=VSS}
