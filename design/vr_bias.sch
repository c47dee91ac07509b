v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_bias} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 0 0 0 {name=p5 lab=PD}
T {Beta multiplier, 1 uA per branch at tt, start-up off once VBN rises, PD high stops all} -400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
W=4
L=4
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
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {M3 W=4 L=4} 70 -20 0 0 0.2 0.2 {}
T {VBP diode at 1 uA, the geometry that every pfet source copies} 70 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4
W=4
L=4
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
C {devices/lab_pin.sym} 420 30 2 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {M4 W=4 L=4} 470 -20 0 0 0.2 0.2 {}
T {copies M3 into the VBN diode, 1:1} 470 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M1
W=4
L=2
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
C {devices/lab_pin.sym} 420 170 2 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 230 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1 W=4 L=2} 470 180 0 0 0.2 0.2 {}
T {VBN diode, the geometry that every nfet sink copies} 470 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2A
W=4
L=2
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
C {devices/lab_pin.sym} 20 170 2 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 230 2 0 {name=l15 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {M2A W=4 L=2} 70 180 0 0 0.2 0.2 {}
T {one of four copies of M1, ratio 4 sets the PTAT drop on R1} 70 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2B
W=4
L=2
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
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {M2B W=4 L=2} 70 280 0 0 0.2 0.2 {}
T {second copy of M1} 70 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2C
W=4
L=2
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
C {devices/lab_pin.sym} 20 370 2 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 430 2 0 {name=l23 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 400 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {M2C W=4 L=2} 70 380 0 0 0.2 0.2 {}
T {third copy of M1} 70 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2D
W=4
L=2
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
C {devices/lab_pin.sym} 20 470 2 0 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 530 2 0 {name=l27 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 500 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {M2D W=4 L=2} 70 480 0 0 0.2 0.2 {}
T {fourth copy of M1} 70 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=R1
W=0.69
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 620 2 0 {name=l29 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 0 680 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {R1 W=0.69 L=110} 70 630 0 0 0.2 0.2 {}
T {sets 1 uA at tt, high_po for low noise and tempco} 70 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5
W=0.42
L=15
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
C {devices/lab_pin.sym} 820 30 2 0 {name=l32 sig_type=std_logic lab=PULLMID}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l35 sig_type=std_logic lab=VDD}
T {M5 W=0.42 L=15} 870 -20 0 0 0.2 0.2 {}
T {weak pull-up, long L keeps it near 0.36 uA, gate on PD opens the branch in power-down} 870 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M6
W=0.42
L=15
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
C {devices/lab_pin.sym} 820 130 2 0 {name=l36 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 780 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 70 2 0 {name=l38 sig_type=std_logic lab=PULLMID}
C {devices/lab_pin.sym} 820 100 2 0 {name=l39 sig_type=std_logic lab=VDD}
T {M6 W=0.42 L=15} 870 80 0 0 0.2 0.2 {}
T {second L=15 in series, because the ss bin of a single L=20 has a negative Pclm that stops ngspice} 870 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M7
W=4
L=2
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
C {devices/lab_pin.sym} 820 220 2 0 {name=l40 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 780 250 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 280 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 250 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {M7 W=4 L=2} 870 230 0 0 0.2 0.2 {}
T {copies VBN at about 1 uA, so it overpowers the 0.36 uA pull-up once the core runs} 870 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M8
W=1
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
C {devices/lab_pin.sym} 820 370 2 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l45 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 820 430 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {M8 W=1 L=0.5} 870 380 0 0 0.2 0.2 {}
T {pulls VBP down fast against the 25 pF of DAC gates} 870 400 0 0 0.15 0.15 {}
T {Power-down} 1150 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9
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
C {devices/lab_pin.sym} 1220 270 2 0 {name=lm9d sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lm9g sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 330 2 0 {name=lm9s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 2 0 {name=lm9b sig_type=std_logic lab=VSS}
T {M9 W=0.42 L=0.5} 1270 280 0 0 0.2 0.2 {}
T {holds START low in power-down, so M8 cannot fight M10} 1270 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=M10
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
C {devices/lab_pin.sym} 1220 480 2 0 {name=lm10d sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 450 0 0 {name=lm10g sig_type=std_logic lab=PD_B}
C {devices/lab_pin.sym} 1220 420 2 0 {name=lm10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 450 2 0 {name=lm10b sig_type=std_logic lab=VDD}
T {M10 W=1 L=0.15} 1270 430 0 0 0.2 0.2 {}
T {pulls VBP to VDD, so every pfet source stops} 1270 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11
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
C {devices/lab_pin.sym} 1220 570 2 0 {name=lm11d sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lm11g sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 630 2 0 {name=lm11s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 2 0 {name=lm11b sig_type=std_logic lab=VSS}
T {M11 W=1 L=0.15} 1270 580 0 0 0.2 0.2 {}
T {pulls VBN to VSS, so every nfet sink stops} 1270 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M12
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
C {devices/lab_pin.sym} 1220 780 2 0 {name=lm12d sig_type=std_logic lab=PD_B}
C {devices/lab_pin.sym} 1180 750 0 0 {name=lm12g sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 720 2 0 {name=lm12s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 2 0 {name=lm12b sig_type=std_logic lab=VDD}
T {M12 W=0.84 L=0.15} 1270 730 0 0 0.2 0.2 {}
T {inverter for M10, minimum size} 1270 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=M13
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
C {devices/lab_pin.sym} 1220 820 2 0 {name=lm13d sig_type=std_logic lab=PD_B}
C {devices/lab_pin.sym} 1180 850 0 0 {name=lm13g sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 880 2 0 {name=lm13s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 850 2 0 {name=lm13b sig_type=std_logic lab=VSS}
T {M13 W=0.42 L=0.15} 1270 830 0 0 0.2 0.2 {}
T {inverter for M10, minimum size} 1270 850 0 0 0.15 0.15 {}
