v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_gain} -40 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=IN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VOUT}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RS
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {RS W=1 L=8} 20 -20 0 0 0.2 0.2 {}
T {degeneration, unit of vr_ota RDH} 20 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MP
L=1
W=180
nf=18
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
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 120 0 1 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {MP W=180 L=1 nf=18} 40 100 0 0 0.2 0.2 {}
T {lvt VSG tracks vr_ota M4, L=1 for low input cap} 40 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MS0
L=2
W=4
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
C {devices/lab_pin.sym} 20 210 0 0 {name=l8 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 240 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {MS0 W=4 L=2 nf=1} 40 220 0 0 0.2 0.2 {}
T {sink, VBN reference copies} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MS1
L=2
W=4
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l12 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 360 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {MS1 W=4 L=2 nf=1} 40 340 0 0 0.2 0.2 {}
T {VBN reference copy} 40 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS2
L=2
W=4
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
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 480 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {MS2 W=4 L=2 nf=1} 40 460 0 0 0.2 0.2 {}
T {VBN reference copy} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS3
L=2
W=4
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l20 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 600 0 1 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {MS3 W=4 L=2 nf=1} 40 580 0 0 0.2 0.2 {}
T {VBN reference copy} 40 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MS4
L=2
W=4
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
C {devices/lab_pin.sym} 20 690 0 0 {name=l24 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 720 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 750 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {MS4 W=4 L=2 nf=1} 40 700 0 0 0.2 0.2 {}
T {VBN reference copy} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MS5
L=2
W=4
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
C {devices/lab_pin.sym} 20 810 0 0 {name=l28 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 840 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 870 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {MS5 W=4 L=2 nf=1} 40 820 0 0 0.2 0.2 {}
T {VBN reference copy} 40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MS6
L=2
W=4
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
C {devices/lab_pin.sym} 20 930 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 960 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 990 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 960 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {MS6 W=4 L=2 nf=1} 40 940 0 0 0.2 0.2 {}
T {VBN reference copy} 40 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MS7
L=2
W=4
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
C {devices/lab_pin.sym} 20 1050 0 0 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1080 0 1 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {MS7 W=4 L=2 nf=1} 40 1060 0 0 0.2 0.2 {}
T {VBN reference copy} 40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MS8
L=2
W=4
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=l40 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {MS8 W=4 L=2 nf=1} 40 1180 0 0 0.2 0.2 {}
T {VBN reference copy} 40 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MS9
L=2
W=4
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
C {devices/lab_pin.sym} 20 1290 0 0 {name=l44 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l45 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {MS9 W=4 L=2 nf=1} 40 1300 0 0 0.2 0.2 {}
T {VBN reference copy} 40 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RL0
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l48 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 30 0 0 {name=l49 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 780 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {RL0 W=1 L=50} 820 -20 0 0 0.2 0.2 {}
T {load, gain is RL over RS + 1/gm} 820 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RL1
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 90 0 0 {name=l51 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 800 150 0 0 {name=l52 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 780 120 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {RL1 W=1 L=50} 820 100 0 0 0.2 0.2 {}
T {unit} 820 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=RL2
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 210 0 0 {name=l54 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 800 270 0 0 {name=l55 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 780 240 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {RL2 W=1 L=50} 820 220 0 0 0.2 0.2 {}
T {unit} 820 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=RL3
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l57 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 800 390 0 0 {name=l58 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 780 360 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {RL3 W=1 L=50} 820 340 0 0 0.2 0.2 {}
T {unit} 820 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=RL4
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l60 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 800 510 0 0 {name=l61 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 780 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {RL4 W=1 L=50} 820 460 0 0 0.2 0.2 {}
T {unit} 820 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RL5
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l63 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 800 630 0 0 {name=l64 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 780 600 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {RL5 W=1 L=50} 820 580 0 0 0.2 0.2 {}
T {unit} 820 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=RL6
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l66 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 800 750 0 0 {name=l67 sig_type=std_logic lab=rl7}
C {devices/lab_pin.sym} 780 720 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {RL6 W=1 L=50} 820 700 0 0 0.2 0.2 {}
T {unit} 820 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=RL7
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 810 0 0 {name=l69 sig_type=std_logic lab=rl7}
C {devices/lab_pin.sym} 800 870 0 0 {name=l70 sig_type=std_logic lab=rl8}
C {devices/lab_pin.sym} 780 840 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {RL7 W=1 L=50} 820 820 0 0 0.2 0.2 {}
T {unit} 820 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 960 0 0 {name=RL8
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l72 sig_type=std_logic lab=rl8}
C {devices/lab_pin.sym} 800 990 0 0 {name=l73 sig_type=std_logic lab=rl9}
C {devices/lab_pin.sym} 780 960 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {RL8 W=1 L=50} 820 940 0 0 0.2 0.2 {}
T {unit} 820 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1080 0 0 {name=RL9
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l75 sig_type=std_logic lab=rl9}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l76 sig_type=std_logic lab=rl10}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {RL9 W=1 L=50} 820 1060 0 0 0.2 0.2 {}
T {unit} 820 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RL10
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l78 sig_type=std_logic lab=rl10}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l79 sig_type=std_logic lab=rl11}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {RL10 W=1 L=50} 820 1180 0 0 0.2 0.2 {}
T {unit} 820 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1320 0 0 {name=RL11
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l81 sig_type=std_logic lab=rl11}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l82 sig_type=std_logic lab=rl12}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {RL11 W=1 L=50} 820 1300 0 0 0.2 0.2 {}
T {unit} 820 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1440 0 0 {name=RL12
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l84 sig_type=std_logic lab=rl12}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l85 sig_type=std_logic lab=rl13}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {RL12 W=1 L=50} 820 1420 0 0 0.2 0.2 {}
T {unit} 820 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1560 0 0 {name=RL13
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l87 sig_type=std_logic lab=rl13}
C {devices/lab_pin.sym} 800 1590 0 0 {name=l88 sig_type=std_logic lab=rl14}
C {devices/lab_pin.sym} 780 1560 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {RL13 W=1 L=50} 820 1540 0 0 0.2 0.2 {}
T {unit} 820 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1680 0 0 {name=RL14
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l90 sig_type=std_logic lab=rl14}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l91 sig_type=std_logic lab=rl15}
C {devices/lab_pin.sym} 780 1680 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {RL14 W=1 L=50} 820 1660 0 0 0.2 0.2 {}
T {unit} 820 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=RL15
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l93 sig_type=std_logic lab=rl15}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {RL15 W=1 L=50} 820 1780 0 0 0.2 0.2 {}
T {unit} 820 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MC[4:0]
L=2
W=4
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
C {devices/lab_pin.sym} 420 90 0 0 {name=l190 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 120 0 1 {name=l191 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l192 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 120 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {MC[4:0] W=4 L=2 nf=1} 440 100 0 0 0.2 0.2 {}
T {floor clamp, VBN reference copies} 440 125 0 0 0.2 0.2 {}
T {Holds IN, the OTA's OUT, about 0.4 V under VDD while OUT sits at its floor, so the DAC's IA stacks stay saturated and the OTA recovers early in the next trial.} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 360 0 0 {name=MH
L=0.15
W=4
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
C {devices/lab_pin.sym} 420 330 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 360 0 1 {name=l195 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 390 0 0 {name=l196 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 360 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {MH W=4 L=0.15 nf=1} 440 340 0 0 0.2 0.2 {}
T {ceiling clamp, lvt, drawn as MTN} 440 365 0 0 0.2 0.2 {}
T {Follows OUT down to IN once OUT sits at its ceiling, so IN stays about 0.65 V under OUT instead of falling to 0.3 V, and OUT leaves the ceiling early in the next trial. Over OUT's linear range at tt, ss and ff its VGS stays 0.3 V or more under the 0.53 to 0.70 V at which it carries 3 uA, so it is off. With slow pfets and fast nfets at 85 C the margin falls to 0.25 V, and its leakage lowers the gain above about 1.17 V.} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 120 0 0 {name=MTN
W=4
L=0.15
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
C {devices/lab_pin.sym} 1620 90 0 1 {name=l1001 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l1002 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 120 2 0 {name=l1003 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l1004 sig_type=std_logic lab=VSS}
T {output switch, lvt: on below about 1.1 V at ss_cold} 1645 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 120 0 0 {name=MTP
W=6
L=0.35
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
C {devices/lab_pin.sym} 1920 150 0 1 {name=l1005 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l1006 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1880 120 2 0 {name=l1007 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l1008 sig_type=std_logic lab=VDD}
T {lvt: on above about 0.5 V at ss_cold, under 20 kOhm with MTN from 0.4 to 1.3 V} 1945 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MEP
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
C {devices/lab_pin.sym} 1620 430 0 1 {name=l1009 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 400 2 0 {name=l1011 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l1012 sig_type=std_logic lab=VDD}
T {EN inverter} 1645 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MEN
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
C {devices/lab_pin.sym} 1620 490 0 1 {name=l1013 sig_type=std_logic lab=en_bar}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 520 2 0 {name=l1015 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l1016 sig_type=std_logic lab=VSS}
