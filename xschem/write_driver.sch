v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state write driver} -200 -400 0 0 0.4 0.4 {}
T {Both lines see an off enable pair between writes, whatever was written last.} -200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l_MPI1_d sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l_MPI1_g sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l_MPI1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l_MPI1_b sig_type=std_logic lab=VDD}
T {local enable inverter} -440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 1 {name=l_MNI1_d sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} -520 200 0 0 {name=l_MNI1_g sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} -480 230 0 1 {name=l_MNI1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 200 0 1 {name=l_MNI1_b sig_type=std_logic lab=VSS}
T {local enable inverter} -440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 530 0 1 {name=l_MPI2_d sig_type=std_logic lab=WDATAB}
C {devices/lab_pin.sym} -520 500 0 0 {name=l_MPI2_g sig_type=std_logic lab=WDATA}
C {devices/lab_pin.sym} -480 470 0 1 {name=l_MPI2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 500 0 1 {name=l_MPI2_b sig_type=std_logic lab=VDD}
T {local data inverter} -440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 800 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 770 0 1 {name=l_MNI2_d sig_type=std_logic lab=WDATAB}
C {devices/lab_pin.sym} -520 800 0 0 {name=l_MNI2_g sig_type=std_logic lab=WDATA}
C {devices/lab_pin.sym} -480 830 0 1 {name=l_MNI2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 800 0 1 {name=l_MNI2_b sig_type=std_logic lab=VSS}
T {local data inverter} -440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MP1_d sig_type=std_logic lab=MIDP1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MP1_g sig_type=std_logic lab=WDATA}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MP1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MP1_b sig_type=std_logic lab=VDD}
T {data stack: swings 60 fF in 1 ns} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l_MP2_d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 50 0 0 {name=l_MP2_g sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 20 0 1 {name=l_MP2_s sig_type=std_logic lab=MIDP1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l_MP2_b sig_type=std_logic lab=VDD}
T {enable device next to the line} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_MN2_d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_MN2_g sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MN2_s sig_type=std_logic lab=MIDN1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
T {enable device next to the line} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MN1_d sig_type=std_logic lab=MIDN1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l_MN1_g sig_type=std_logic lab=WDATA}
C {devices/lab_pin.sym} 20 580 0 1 {name=l_MN1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MN1_b sig_type=std_logic lab=VSS}
T {data stack} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l_MP3_d sig_type=std_logic lab=MIDP2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l_MP3_g sig_type=std_logic lab=WDATAB}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l_MP3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l_MP3_b sig_type=std_logic lab=VDD}
T {as MP1} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 80 0 1 {name=l_MP4_d sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 580 50 0 0 {name=l_MP4_g sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 620 20 0 1 {name=l_MP4_s sig_type=std_logic lab=MIDP2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l_MP4_b sig_type=std_logic lab=VDD}
T {as MP2} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_MN4_d sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MN4_g sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MN4_s sig_type=std_logic lab=MIDN2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_MN4_b sig_type=std_logic lab=VSS}
T {as MN2} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l_MN3_d sig_type=std_logic lab=MIDN2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l_MN3_g sig_type=std_logic lab=WDATAB}
C {devices/lab_pin.sym} 620 580 0 1 {name=l_MN3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l_MN3_b sig_type=std_logic lab=VSS}
T {as MN1} 660 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 900 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} -900 940 0 0 {name=p_BLB lab=BLB}
C {devices/ipin.sym} -900 980 0 0 {name=p_WDATA lab=WDATA}
C {devices/ipin.sym} -900 1020 0 0 {name=p_WEN lab=WEN}
C {devices/iopin.sym} -900 1060 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -900 1100 0 0 {name=p_VSS lab=VSS}
