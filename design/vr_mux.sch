v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_mux} -40 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=SEL}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=EH1}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=ER1}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=EH2}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=ER2}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=EH}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=ER}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEH1_0
L=4
W=4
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MEH1_0 W=4 L=4 nf=1} 40 -20 0 0 0.2 0.2 {}
T {EH1 source, 4 uA from 4 copies of the VBP reference, 64 um2 for offset} 40 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MEH1_1
L=4
W=4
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
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 120 0 1 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MEH1_1 W=4 L=4 nf=1} 40 100 0 0 0.2 0.2 {}
T {VBP reference copy} 40 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MEH1_2
L=4
W=4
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
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 240 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MEH1_2 W=4 L=4 nf=1} 40 220 0 0 0.2 0.2 {}
T {VBP reference copy} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MEH1_3
L=4
W=4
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 360 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MEH1_3 W=4 L=4 nf=1} 40 340 0 0 0.2 0.2 {}
T {VBP reference copy} 40 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MER1_0
L=4
W=4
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MER1_0 W=4 L=4 nf=1} 840 -20 0 0 0.2 0.2 {}
T {ER1 source, as the EH1 source, interleaved with it} 840 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=MER1_1
L=4
W=4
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
C {devices/lab_pin.sym} 820 90 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 120 0 1 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 150 0 0 {name=l23 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MER1_1 W=4 L=4 nf=1} 840 100 0 0 0.2 0.2 {}
T {VBP reference copy} 840 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MER1_2
L=4
W=4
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
C {devices/lab_pin.sym} 820 210 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 240 0 1 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 820 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MER1_2 W=4 L=4 nf=1} 840 220 0 0 0.2 0.2 {}
T {VBP reference copy} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=MER1_3
L=4
W=4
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
C {devices/lab_pin.sym} 820 330 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 360 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 390 0 0 {name=l31 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 820 360 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MER1_3 W=4 L=4 nf=1} 840 340 0 0 0.2 0.2 {}
T {VBP reference copy} 840 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MEH2_0
L=4
W=4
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MEH2_0 W=4 L=4 nf=1} 1640 -20 0 0 0.2 0.2 {}
T {EH2 source, as the EH1 source, interleaved with it} 1640 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MEH2_1
L=4
W=4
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
C {devices/lab_pin.sym} 1620 90 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l39 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MEH2_1 W=4 L=4 nf=1} 1640 100 0 0 0.2 0.2 {}
T {VBP reference copy} 1640 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MEH2_2
L=4
W=4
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
C {devices/lab_pin.sym} 1620 210 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MEH2_2 W=4 L=4 nf=1} 1640 220 0 0 0.2 0.2 {}
T {VBP reference copy} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MEH2_3
L=4
W=4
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
C {devices/lab_pin.sym} 1620 330 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l47 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MEH2_3 W=4 L=4 nf=1} 1640 340 0 0 0.2 0.2 {}
T {VBP reference copy} 1640 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MER2_0
L=4
W=4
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
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {MER2_0 W=4 L=4 nf=1} 2440 -20 0 0 0.2 0.2 {}
T {ER2 source, as the EH1 source, interleaved with it} 2440 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 120 0 0 {name=MER2_1
L=4
W=4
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
C {devices/lab_pin.sym} 2420 90 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 120 0 1 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l55 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {MER2_1 W=4 L=4 nf=1} 2440 100 0 0 0.2 0.2 {}
T {VBP reference copy} 2440 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=MER2_2
L=4
W=4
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
C {devices/lab_pin.sym} 2420 210 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 240 0 1 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l59 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {MER2_2 W=4 L=4 nf=1} 2440 220 0 0 0.2 0.2 {}
T {VBP reference copy} 2440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=MER2_3
L=4
W=4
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
C {devices/lab_pin.sym} 2420 330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 360 0 1 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l63 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MER2_3 W=4 L=4 nf=1} 2440 340 0 0 0.2 0.2 {}
T {VBP reference copy} 2440 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 600 0 0 {name=MNH1
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l65 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 3380 600 0 1 {name=l66 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l67 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MNH1 W=6 L=0.35 nf=1} 3440 580 0 0 0.2 0.2 {}
T {EH1 to EH while SEL is low, lvt, W=6 with MPH1 for 1.5 kOhm at 0.9 V at ss_cold} 3440 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 600 0 0 {name=MPH1
L=0.35
W=12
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
C {devices/lab_pin.sym} 4620 570 0 0 {name=l69 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 4580 600 0 1 {name=l70 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 4620 630 0 0 {name=l71 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 4620 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {MPH1 W=12 L=0.35 nf=1} 4640 580 0 0 0.2 0.2 {}
T {lvt, twice MNH1's W, carries the upper end; L=0.35 holds the off leakage to 3 pA at ff_hot} 4640 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 760 0 0 {name=MNR1
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 730 0 0 {name=l73 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 3380 760 0 1 {name=l74 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 3420 790 0 0 {name=l75 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 3420 760 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MNR1 W=6 L=0.35 nf=1} 3440 740 0 0 0.2 0.2 {}
T {ER1 to ER, as MNH1} 3440 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 760 0 0 {name=MPR1
L=0.35
W=12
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
C {devices/lab_pin.sym} 4620 730 0 0 {name=l77 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 4580 760 0 1 {name=l78 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 4620 790 0 0 {name=l79 sig_type=std_logic lab=ER1}
C {devices/lab_pin.sym} 4620 760 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MPR1 W=12 L=0.35 nf=1} 4640 740 0 0 0.2 0.2 {}
T {as MPH1} 4640 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 920 0 0 {name=MNH2
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 890 0 0 {name=l81 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 3380 920 0 1 {name=l82 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 3420 950 0 0 {name=l83 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 3420 920 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MNH2 W=6 L=0.35 nf=1} 3440 900 0 0 0.2 0.2 {}
T {EH2 to EH while SEL is high, as MNH1} 3440 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 920 0 0 {name=MPH2
L=0.35
W=12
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
C {devices/lab_pin.sym} 4620 890 0 0 {name=l85 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 4580 920 0 1 {name=l86 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 4620 950 0 0 {name=l87 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 4620 920 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {MPH2 W=12 L=0.35 nf=1} 4640 900 0 0 0.2 0.2 {}
T {as MPH1} 4640 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1080 0 0 {name=MNR2
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 1050 0 0 {name=l89 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 3380 1080 0 1 {name=l90 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 3420 1110 0 0 {name=l91 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 3420 1080 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {MNR2 W=6 L=0.35 nf=1} 3440 1060 0 0 0.2 0.2 {}
T {ER2 to ER, as MNH1} 3440 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1080 0 0 {name=MPR2
L=0.35
W=12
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
C {devices/lab_pin.sym} 4620 1050 0 0 {name=l93 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 4580 1080 0 1 {name=l94 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 4620 1110 0 0 {name=l95 sig_type=std_logic lab=ER2}
C {devices/lab_pin.sym} 4620 1080 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {MPR2 W=12 L=0.35 nf=1} 4640 1060 0 0 0.2 0.2 {}
T {as MPH1} 4640 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MIP
L=0.15
W=1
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
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l98 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l99 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {MIP W=1 L=0.15 nf=1} 3440 -20 0 0 0.2 0.2 {}
T {SEL inverter, drives about 0.1 pF of switch gates in a few ns} 3440 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 160 0 0 {name=MIN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3420 130 0 0 {name=l101 sig_type=std_logic lab=sel_bar}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l102 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 3420 190 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {MIN W=0.5 L=0.15 nf=1} 3440 140 0 0 0.2 0.2 {}
T {half MIP's W} 3440 165 0 0 0.2 0.2 {}
