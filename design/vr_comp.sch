v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_comp} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -400 30 0 0 {name=p6 lab=OUT}
T {StrongARM latch, resets while CLK is low; NAND latch holds the decision} -400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M8
W=0.5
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
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {M8 W=0.5 L=0.15} 70 -20 0 0 0.2 0.2 {}
T {precharges PI while CLK is low, small to keep the clock load low} 70 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M9
W=0.5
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
C {devices/lab_pin.sym} 220 30 2 0 {name=l5 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {M9 W=0.5 L=0.15} 270 -20 0 0 0.2 0.2 {}
T {precharges ON, as M8} 270 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 30 2 0 {name=l9 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {M6 W=1 L=0.3} 470 -20 0 0 0.2 0.2 {}
T {cross-coupled pfet, L=0.3 for matching in the latch} 470 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 620 30 2 0 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {M7 W=1 L=0.3} 670 -20 0 0 0.2 0.2 {}
T {twin of M6} 670 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M10
W=0.5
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
C {devices/lab_pin.sym} 820 30 2 0 {name=l17 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {M10 W=0.5 L=0.15} 870 -20 0 0 0.2 0.2 {}
T {precharges OP, as M8} 870 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M11
W=0.5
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
C {devices/lab_pin.sym} 1020 30 2 0 {name=l21 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {M11 W=0.5 L=0.15} 1070 -20 0 0 0.2 0.2 {}
T {precharges NI, as M8} 1070 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 120 2 0 {name=l25 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 420 180 2 0 {name=l27 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 420 150 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {M4 W=1 L=0.3} 470 130 0 0 0.2 0.2 {}
T {cross-coupled nfet, L=0.3 for matching in the latch} 470 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 120 2 0 {name=l29 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 620 180 2 0 {name=l31 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 620 150 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {M5 W=1 L=0.3} 670 130 0 0 0.2 0.2 {}
T {twin of M4} 670 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2A
W=1.5
L=1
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
C {devices/lab_pin.sym} 420 270 2 0 {name=l33 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 330 2 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 300 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {M2A W=1.5 L=1} 470 280 0 0 0.2 0.2 {}
T {input, W*L=6 in four quarters for an offset sigma under 5 mV} 470 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M3A
W=1.5
L=1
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
C {devices/lab_pin.sym} 620 270 2 0 {name=l37 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 330 2 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 300 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {M3A W=1.5 L=1} 670 280 0 0 0.2 0.2 {}
T {input on INN, twin of M2A} 670 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M2B
W=1.5
L=1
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
C {devices/lab_pin.sym} 820 270 2 0 {name=l128 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 780 300 0 0 {name=l129 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 820 330 2 0 {name=l130 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 300 2 0 {name=l131 sig_type=std_logic lab=VSS}
T {M2B W=1.5 L=1} 870 280 0 0 0.2 0.2 {}
T {quarter of M2, common centroid with M3} 870 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M3B
W=1.5
L=1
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
C {devices/lab_pin.sym} 1020 270 2 0 {name=l132 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 980 300 0 0 {name=l133 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l134 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 300 2 0 {name=l135 sig_type=std_logic lab=VSS}
T {M3B W=1.5 L=1} 1070 280 0 0 0.2 0.2 {}
T {quarter of M3, matches M2B} 1070 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M2C
W=1.5
L=1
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
C {devices/lab_pin.sym} 420 720 2 0 {name=l140 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 380 750 0 0 {name=l141 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 780 2 0 {name=l142 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 750 2 0 {name=l143 sig_type=std_logic lab=VSS}
T {M2C W=1.5 L=1} 470 730 0 0 0.2 0.2 {}
T {quarter of M2, common centroid with M3} 470 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M3C
W=1.5
L=1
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
C {devices/lab_pin.sym} 620 720 2 0 {name=l144 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 580 750 0 0 {name=l145 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 780 2 0 {name=l146 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 750 2 0 {name=l147 sig_type=std_logic lab=VSS}
T {M3C W=1.5 L=1} 670 730 0 0 0.2 0.2 {}
T {quarter of M3, matches M2C} 670 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M2D
W=1.5
L=1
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
C {devices/lab_pin.sym} 820 720 2 0 {name=l148 sig_type=std_logic lab=PI}
C {devices/lab_pin.sym} 780 750 0 0 {name=l149 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 820 780 2 0 {name=l150 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 750 2 0 {name=l151 sig_type=std_logic lab=VSS}
T {M2D W=1.5 L=1} 870 730 0 0 0.2 0.2 {}
T {quarter of M2, common centroid with M3} 870 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M3D
W=1.5
L=1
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
C {devices/lab_pin.sym} 1020 720 2 0 {name=l152 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 980 750 0 0 {name=l153 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 780 2 0 {name=l154 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 750 2 0 {name=l155 sig_type=std_logic lab=VSS}
T {M3D W=1.5 L=1} 1070 730 0 0 0.2 0.2 {}
T {quarter of M3, matches M2D} 1070 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M1A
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
C {devices/lab_pin.sym} 520 420 2 0 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 450 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 480 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 450 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {M1A W=1 L=0.15} 570 430 0 0 0.2 0.2 {}
T {tail switch in two halves, W=2 in all, minimum L for a fast regeneration} 570 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M1B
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
C {devices/lab_pin.sym} 820 420 2 0 {name=l136 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 450 0 0 {name=l137 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 480 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 450 2 0 {name=l139 sig_type=std_logic lab=VSS}
T {M1B W=1 L=0.15} 870 430 0 0 0.2 0.2 {}
T {second half of M1A, mirrored about the latch axis} 870 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 450 0 0 {name=M20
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
C {devices/lab_pin.sym} 1320 480 2 0 {name=l45 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l46 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1320 420 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 450 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {M20 W=0.42 L=0.15} 1370 430 0 0 0.2 0.2 {}
T {inverter on ON, minimum size for a light load that does not follow the SR state} 1370 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M21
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
C {devices/lab_pin.sym} 1320 570 2 0 {name=l49 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l50 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1320 630 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {M21 W=0.42 L=0.15} 1370 580 0 0 0.2 0.2 {}
T {nfet of the ON inverter} 1370 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M22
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
C {devices/lab_pin.sym} 1520 480 2 0 {name=l53 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l54 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1520 420 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 450 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {M22 W=0.42 L=0.15} 1570 430 0 0 0.2 0.2 {}
T {drives SETB, minimum size for the small NAND gate} 1570 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M23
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
C {devices/lab_pin.sym} 1520 570 2 0 {name=l57 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {M23 W=0.42 L=0.15} 1570 580 0 0 0.2 0.2 {}
T {nfet of the SETB driver} 1570 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=M24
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
C {devices/lab_pin.sym} 1820 480 2 0 {name=l61 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l62 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1820 420 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 450 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {M24 W=0.42 L=0.15} 1870 430 0 0 0.2 0.2 {}
T {inverter on OP, twin of M20} 1870 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M25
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
C {devices/lab_pin.sym} 1820 570 2 0 {name=l65 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l66 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {M25 W=0.42 L=0.15} 1870 580 0 0 0.2 0.2 {}
T {nfet of the OP inverter} 1870 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=M26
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
C {devices/lab_pin.sym} 2020 480 2 0 {name=l69 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l70 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 2020 420 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 450 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {M26 W=0.42 L=0.15} 2070 430 0 0 0.2 0.2 {}
T {drives RESETB, twin of M22} 2070 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M27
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
C {devices/lab_pin.sym} 2020 570 2 0 {name=l73 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l74 sig_type=std_logic lab=OPB}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {M27 W=0.42 L=0.15} 2070 580 0 0 0.2 0.2 {}
T {nfet of the RESETB driver} 2070 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 1320 30 2 0 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l78 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {M12 W=1 L=0.15} 1370 -20 0 0 0.2 0.2 {}
T {set pull-up on SETB, W=1 for a sharp edge into the output buffer} 1370 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M13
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
C {devices/lab_pin.sym} 1520 30 2 0 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {M13 W=1 L=0.15} 1570 -20 0 0 0.2 0.2 {}
T {feedback pull-up from OUTB} 1570 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M14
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
C {devices/lab_pin.sym} 1320 120 2 0 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l86 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l87 sig_type=std_logic lab=SETMID}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {M14 W=1 L=0.15} 1370 130 0 0 0.2 0.2 {}
T {series pull-down on SETB, the stack of two W=1 nfets matches the pull-up} 1370 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M15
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
C {devices/lab_pin.sym} 1320 270 2 0 {name=l89 sig_type=std_logic lab=SETMID}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l90 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {M15 W=1 L=0.15} 1370 280 0 0 0.2 0.2 {}
T {series pull-down on OUTB} 1370 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M16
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
C {devices/lab_pin.sym} 1820 30 2 0 {name=l93 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l94 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l96 sig_type=std_logic lab=VDD}
T {M16 W=1 L=0.15} 1870 -20 0 0 0.2 0.2 {}
T {reset pull-up on RESETB, twin of M12} 1870 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 2020 30 2 0 {name=l97 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l98 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {M17 W=1 L=0.15} 2070 -20 0 0 0.2 0.2 {}
T {feedback pull-up from OUT} 2070 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M18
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
C {devices/lab_pin.sym} 1820 120 2 0 {name=l101 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l102 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l103 sig_type=std_logic lab=RESETMID}
C {devices/lab_pin.sym} 1820 150 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {M18 W=1 L=0.15} 1870 130 0 0 0.2 0.2 {}
T {series pull-down on RESETB, twin of M14} 1870 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M19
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
C {devices/lab_pin.sym} 1820 270 2 0 {name=l105 sig_type=std_logic lab=RESETMID}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l106 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {M19 W=1 L=0.15} 1870 280 0 0 0.2 0.2 {}
T {series pull-down on OUT} 1870 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l109 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {C1 W=25 L=25} 2470 -20 0 0 0.2 0.2 {}
T {5 pF in all, the twin of the INP capacitors} 2470 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 150 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 120 2 0 {name=l111 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 180 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {C2 W=25 L=25} 2470 130 0 0 0.2 0.2 {}
T {5 pF in all, the twin of the INP capacitors} 2470 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 2 0 {name=l113 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 330 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {C3 W=25 L=25} 2470 280 0 0 0.2 0.2 {}
T {5 pF in all, the twin of the INP capacitors} 2470 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 420 2 0 {name=l115 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 480 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {C4 W=25 L=25} 2470 430 0 0 0.2 0.2 {}
T {5 pF in all, the twin of the INP capacitors} 2470 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 2 0 {name=l120 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2600 30 2 0 {name=l121 sig_type=std_logic lab=VSS}
T {C5 W=25 L=25} 2640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 150 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 120 2 0 {name=l122 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2600 180 2 0 {name=l123 sig_type=std_logic lab=VSS}
T {C6 W=25 L=25} 2640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 2 0 {name=l124 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2600 330 2 0 {name=l125 sig_type=std_logic lab=VSS}
T {C7 W=25 L=25} 2640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 450 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 420 2 0 {name=l126 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2600 480 2 0 {name=l127 sig_type=std_logic lab=VSS}
T {C8 W=25 L=25} 2640 430 0 0 0.2 0.2 {}
T {5 pF on INP too, so the kickback of a decision is common mode and VO keeps a 0.5 us pole behind the gain stage} 2640 600 0 0 0.15 0.15 {}
