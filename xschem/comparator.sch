v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator with NOR latch} 40 -1000 0 0 0.5 0.5 {}
T {Every internal node is reset to a rail while CLK is low. The first stage integrates
onto the tail capacitor and stops by itself, and the latch is started by the falling XP and XN.} 40 -940 0 0 0.25 0.25 {}

C {devices/ipin.sym} 60 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 60 -770 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 60 -740 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 60 -710 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 60 -680 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 60 -650 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 60 -620 0 0 {name=p7 lab=VSS}

T {input pair and tail capacitor} 300 -320 0 0 0.3 0.3 {}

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
T {30 um2 each, sigma Vt about 0.64 mV, 0.9 mV for the pair} 340 -260 0 0 0.2 0.2 {}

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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l9 lab=COMMON}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 lab=VSS}
T {strong tail switch. A weaker one lets the reset charge of COMMON fill the tail capacitor first} 740 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=XC1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l14 lab=VSS}
T {about 150 fF. Integration stops when TAIL reaches VCM - Vt, which bounds the charge. Sized so that XP and XN still fall by 0.9 V at ss with a 1.2 V common mode} 940 -260 0 0 0.2 0.2 {}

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
T {resets XP to VDD} 340 -760 0 0 0.2 0.2 {}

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
T {matches MP1} 540 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MP3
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
C {devices/lab_pin.sym} 720 -730 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l24 lab=CLK}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l25 lab=COMMON}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l26 lab=VDD}
T {resets COMMON to VDD, so the pair is off in reset} 740 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MN4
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
C {devices/lab_pin.sym} 920 -730 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l28 lab=CLK_N}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l30 lab=VSS}
T {empties the tail capacitor in reset} 940 -760 0 0 0.2 0.2 {}

T {latch} 1200 -820 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l32 lab=DECN}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l33 lab=STACKP}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l34 lab=VDD}
T {cuts the losing side off once the other node rises, and resets STACKP to VDD} 1240 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l36 lab=DECP}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l37 lab=STACKN}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l38 lab=VDD}
T {matches MP4} 1440 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MP6
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l39 lab=STACKP}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l40 lab=XP}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l41 lab=DECP}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l42 lab=VDD}
T {low-threshold, so it turns on within the drop that the pair can give at the VDD common mode} 1640 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MP7
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l43 lab=STACKN}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l44 lab=XN}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l45 lab=DECN}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l46 lab=VDD}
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
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l47 lab=DECP}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l48 lab=DECN}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l50 lab=VSS}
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
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l51 lab=DECN}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l52 lab=DECP}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l54 lab=VSS}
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
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l55 lab=DECP}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l56 lab=CLK_N}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l58 lab=VSS}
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
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l59 lab=DECN}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l60 lab=CLK_N}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l62 lab=VSS}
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
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l64 lab=CLK}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l65 lab=CLK_N}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l66 lab=VDD}
T {local CLK_N for the two low-side resets} 2240 -760 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l67 lab=CLK_N}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l68 lab=CLK}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l70 lab=VSS}
T {drives the two low-side reset gates} 2440 -760 0 0 0.2 0.2 {}

T {NOR latch} 2200 -320 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP9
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
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l72 lab=DECP}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l73 lab=NORN}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l74 lab=VDD}
T {series pair, twice the nfet width} 2240 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP10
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
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l75 lab=NORN}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l76 lab=OUTP}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l78 lab=VDD}
T {as MP9} 2440 -260 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l80 lab=DECP}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l82 lab=VSS}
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
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l83 lab=OUTN}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l84 lab=OUTP}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l86 lab=VSS}
T {as MN10} 2840 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 0 {name=MP11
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
C {devices/lab_pin.sym} 2220 10 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2180 40 0 0 {name=l88 lab=DECN}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l89 lab=NORP}
C {devices/lab_pin.sym} 2220 40 0 1 {name=l90 lab=VDD}
T {matches MP9} 2240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MP12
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
C {devices/lab_pin.sym} 2420 10 0 1 {name=l91 lab=NORP}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l92 lab=OUTN}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l94 lab=VDD}
T {matches MP10} 2440 -20 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 2620 10 0 1 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l96 lab=DECN}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2620 40 0 1 {name=l98 lab=VSS}
T {matches MN10} 2640 -20 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 2820 10 0 1 {name=l99 lab=OUTP}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l100 lab=OUTN}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2820 40 0 1 {name=l102 lab=VSS}
T {matches MN11} 2840 -20 0 0 0.2 0.2 {}
