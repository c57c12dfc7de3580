v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator with slow tail and NOR latch} 40 -1000 0 0 0.5 0.5 {}
T {COMMON is reset to VDD with the drains. Left floating, it kept the channel charge of a large input's strobe
on the plates. The tail switch turns on slowly and off once either DEC node rises.} 40 -940 0 0 0.25 0.25 {}

C {devices/ipin.sym} 60 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 60 -770 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 60 -740 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 60 -710 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 60 -680 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 60 -650 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 60 -620 0 0 {name=p7 lab=VSS}

T {input pair and tail} 300 -320 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1
W=20
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 lab=COMMON}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
T {30 um2 each, sigma Vt 0.61 mV} 340 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN2
W=20
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l5 lab=XN}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l7 lab=COMMON}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 lab=VSS}
T {matches MN1} 540 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l9 lab=COMMON}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 lab=TAILGATE}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 lab=VSS}
T {weak, so the pair starts at a small overdrive and draws its channel charge slowly after COMMON falls from VDD} 740 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=XC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l14 lab=VSS}
T {about 210 fF, which also takes COMMON's reset charge, so that 2.3 mV is decided at ss at the conversion's lowest common mode, 1.32 V} 940 -260 0 0 0.2 0.2 {}

T {first-stage reset} 300 -820 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l16 lab=CLK}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l17 lab=XP}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l18 lab=VDD}
T {resets XP} 340 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l20 lab=CLK}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l21 lab=XN}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l22 lab=VDD}
T {resets XN} 540 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l24 lab=CLK_N}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l26 lab=VSS}
T {empties the tail capacitor} 740 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MP16
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l128 lab=CLK}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l129 lab=COMMON}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l130 lab=VDD}
T {resets COMMON, so that both inputs are off and hold no channel charge between strobes} 940 -760 0 0 0.2 0.2 {}

T {tail gate} 300 80 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 lab=DECP}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 lab=GATEP}
C {devices/lab_pin.sym} 320 200 0 1 {name=l30 lab=VDD}
T {three minimum pfets in series give the slow rise} 340 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l31 lab=GATEP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 lab=DECN}
C {devices/lab_pin.sym} 520 230 0 1 {name=l33 lab=GATEN}
C {devices/lab_pin.sym} 520 200 0 1 {name=l34 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l35 lab=GATEN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l36 lab=CLK_N}
C {devices/lab_pin.sym} 720 230 0 1 {name=l37 lab=TAILGATE}
C {devices/lab_pin.sym} 720 200 0 1 {name=l38 lab=VDD}
T {next to TAILGATE, so that GATEP and GATEN reset to VDD} 740 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MN14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l39 lab=TAILGATE}
C {devices/lab_pin.sym} 280 440 0 0 {name=l40 lab=CLK_N}
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 1 {name=l42 lab=VSS}
T {off in reset} 340 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MN15
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 410 0 1 {name=l43 lab=TAILGATE}
C {devices/lab_pin.sym} 480 440 0 0 {name=l44 lab=DECP}
C {devices/lab_pin.sym} 520 470 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 520 440 0 1 {name=l46 lab=VSS}
T {off once decided, which saves the rest of the tail charge} 540 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MN16
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 410 0 1 {name=l47 lab=TAILGATE}
C {devices/lab_pin.sym} 680 440 0 0 {name=l48 lab=DECN}
C {devices/lab_pin.sym} 720 470 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 720 440 0 1 {name=l50 lab=VSS}

T {latch} 1200 -820 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP15
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l52 lab=CLK_N}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l53 lab=LATCHTOP}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l54 lab=VDD}
T {off in reset. The low-threshold inputs leak 3 uA at ff with Vgs = 0} 1040 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MP4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l55 lab=LATCHTOP}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l56 lab=DECN}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l57 lab=STACKP}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l58 lab=VDD}
T {cuts the losing side off, 2 um so it does not slow the start} 1240 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MP5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l59 lab=LATCHTOP}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l60 lab=DECP}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l61 lab=STACKN}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l62 lab=VDD}
T {matches MP4} 1440 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MP6
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l63 lab=STACKP}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l64 lab=XP}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l65 lab=DECP}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l66 lab=VDD}
T {low-threshold, to start within the pair's drop. 2.8 um2 for 6.5 mV sigma Vt} 1640 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MP7
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l67 lab=STACKN}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l68 lab=XN}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l69 lab=DECN}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l70 lab=VDD}
T {matches MP6} 1840 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=MN5
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l71 lab=DECP}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l72 lab=DECN}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l74 lab=VSS}
T {regenerates once a DEC node rises} 1240 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -460 0 0 {name=MN6
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l75 lab=DECN}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l76 lab=DECP}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l78 lab=VSS}
T {matches MN5} 1440 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -460 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l79 lab=DECP}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l80 lab=CLK_N}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l82 lab=VSS}
T {holds DECP low in reset} 1640 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -460 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l83 lab=DECN}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l84 lab=CLK_N}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l86 lab=VSS}
T {matches MN7} 1840 -520 0 0 0.2 0.2 {}

T {clock inverter} 2200 -820 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MP8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l88 lab=CLK}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l89 lab=CLK_N}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l90 lab=VDD}
T {local CLK_N} 2240 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=MN9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l91 lab=CLK_N}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l92 lab=CLK}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l94 lab=VSS}

T {NOR latch} 2200 -320 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l96 lab=DECP}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l97 lab=NORN}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l98 lab=VDD}
T {series pair at minimum width, which halves the charge of an output flip} 2240 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l99 lab=NORN}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l100 lab=OUTP}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l102 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l104 lab=DECP}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l106 lab=VSS}
T {minimum, load is one gate and 5 fF} 2640 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l108 lab=OUTP}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l110 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 0 {name=MP11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2180 40 0 0 {name=l112 lab=DECN}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l113 lab=NORP}
C {devices/lab_pin.sym} 2220 40 0 1 {name=l114 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MP12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l115 lab=NORP}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l116 lab=OUTN}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l117 lab=OUTP}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l118 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2600 40 0 0 {name=MN12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 10 0 1 {name=l119 lab=OUTP}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l120 lab=DECN}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 2620 40 0 1 {name=l122 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2800 40 0 0 {name=MN13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 10 0 1 {name=l123 lab=OUTP}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l124 lab=OUTN}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2820 40 0 1 {name=l126 lab=VSS}
