v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_ota} -40 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=EH}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=ER}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=DH}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3
L=2.5
W=80
nf=8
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l33 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 780 0 0 1 {name=l34 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {M3 W=80 L=2.5 nf=8} 840 -20 0 0 0.2 0.2 {}
T {lvt for DH headroom at ss_cold, 200 um2 for offset} 840 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=M4
L=2.5
W=80
nf=8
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
C {devices/lab_pin.sym} 820 150 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 120 0 1 {name=l38 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 820 90 0 0 {name=l39 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 820 120 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M4 W=80 L=2.5 nf=8} 840 100 0 0 0.2 0.2 {}
T {matched to M3, vr_gain MP mirrors it} 840 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 240 0 0 {name=M1
L=1.5
W=30
nf=3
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
C {devices/lab_pin.sym} 820 210 0 0 {name=l41 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 780 240 0 1 {name=l42 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 820 270 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {M1 W=30 L=1.5 nf=3} 840 220 0 0 0.2 0.2 {}
T {lvt keeps tail headroom, 45 um2 for offset} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 360 0 0 {name=M2
L=1.5
W=30
nf=3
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
C {devices/lab_pin.sym} 820 330 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 360 0 1 {name=l46 sig_type=std_logic lab=ER}
C {devices/lab_pin.sym} 820 390 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 360 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {M2 W=30 L=1.5 nf=3} 840 340 0 0 0.2 0.2 {}
T {matched to M1} 840 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MT0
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
C {devices/lab_pin.sym} 820 450 0 0 {name=l49 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 480 0 1 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 510 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MT0 W=4 L=2 nf=1} 840 460 0 0 0.2 0.2 {}
T {8 uA tail, VBN reference copies} 840 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MT1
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
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 600 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MT1 W=4 L=2 nf=1} 840 580 0 0 0.2 0.2 {}
T {VBN reference copy} 840 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MT2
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
C {devices/lab_pin.sym} 820 690 0 0 {name=l57 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 720 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 750 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 720 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MT2 W=4 L=2 nf=1} 840 700 0 0 0.2 0.2 {}
T {VBN reference copy} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MT3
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
C {devices/lab_pin.sym} 820 810 0 0 {name=l61 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 840 0 1 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 870 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 840 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {MT3 W=4 L=2 nf=1} 840 820 0 0 0.2 0.2 {}
T {VBN reference copy} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MT4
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
C {devices/lab_pin.sym} 820 930 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 960 0 1 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 990 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 960 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MT4 W=4 L=2 nf=1} 840 940 0 0 0.2 0.2 {}
T {VBN reference copy} 840 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1080 0 0 {name=MT5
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
C {devices/lab_pin.sym} 820 1050 0 0 {name=l69 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MT5 W=4 L=2 nf=1} 840 1060 0 0 0.2 0.2 {}
T {VBN reference copy} 840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MT6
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
C {devices/lab_pin.sym} 820 1170 0 0 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l74 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MT6 W=4 L=2 nf=1} 840 1180 0 0 0.2 0.2 {}
T {VBN reference copy} 840 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MT7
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
C {devices/lab_pin.sym} 820 1290 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {MT7 W=4 L=2 nf=1} 840 1300 0 0 0.2 0.2 {}
T {VBN reference copy} 840 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RDH0
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l82 sig_type=std_logic lab=rdh1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {RDH0 W=1 L=8} 1620 -20 0 0 0.2 0.2 {}
T {M3 degeneration, 5 units of vr_gain RS} 1620 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=RDH1
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 90 0 0 {name=l84 sig_type=std_logic lab=rdh1}
C {devices/lab_pin.sym} 1600 150 0 0 {name=l85 sig_type=std_logic lab=rdh2}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {RDH1 W=1 L=8} 1620 100 0 0 0.2 0.2 {}
T {unit} 1620 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=RDH2
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l87 sig_type=std_logic lab=rdh2}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l88 sig_type=std_logic lab=rdh3}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {RDH2 W=1 L=8} 1620 220 0 0 0.2 0.2 {}
T {unit} 1620 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 360 0 0 {name=RDH3
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l90 sig_type=std_logic lab=rdh3}
C {devices/lab_pin.sym} 1600 390 0 0 {name=l91 sig_type=std_logic lab=rdh4}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {RDH3 W=1 L=8} 1620 340 0 0 0.2 0.2 {}
T {unit} 1620 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=RDH4
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l93 sig_type=std_logic lab=rdh4}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l94 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {RDH4 W=1 L=8} 1620 460 0 0 0.2 0.2 {}
T {unit} 1620 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RDO0
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l97 sig_type=std_logic lab=rdo1}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {RDO0 W=1 L=8} 1620 580 0 0 0.2 0.2 {}
T {M4 degeneration, matched to RDH} 1620 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 720 0 0 {name=RDO1
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l99 sig_type=std_logic lab=rdo1}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l100 sig_type=std_logic lab=rdo2}
C {devices/lab_pin.sym} 1580 720 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {RDO1 W=1 L=8} 1620 700 0 0 0.2 0.2 {}
T {unit} 1620 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 840 0 0 {name=RDO2
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l102 sig_type=std_logic lab=rdo2}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l103 sig_type=std_logic lab=rdo3}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {RDO2 W=1 L=8} 1620 820 0 0 0.2 0.2 {}
T {unit} 1620 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 960 0 0 {name=RDO3
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l105 sig_type=std_logic lab=rdo3}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l106 sig_type=std_logic lab=rdo4}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {RDO3 W=1 L=8} 1620 940 0 0 0.2 0.2 {}
T {unit} 1620 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1080 0 0 {name=RDO4
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 1050 0 0 {name=l108 sig_type=std_logic lab=rdo4}
C {devices/lab_pin.sym} 1600 1110 0 0 {name=l109 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 1580 1080 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {RDO4 W=1 L=8} 1620 1060 0 0 0.2 0.2 {}
T {unit} 1620 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RG0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l111 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l112 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {RG0 W=0.35 L=100} 2420 -20 0 0 0.2 0.2 {}
T {DH to OUT, gain is gm(M1) RG/2} 2420 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 120 0 0 {name=RG1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 90 0 0 {name=l114 sig_type=std_logic lab=rg1}
C {devices/lab_pin.sym} 2400 150 0 0 {name=l115 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 2380 120 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {RG1 W=0.35 L=100} 2420 100 0 0 0.2 0.2 {}
T {narrow for area} 2420 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 240 0 0 {name=RG2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l117 sig_type=std_logic lab=rg2}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l118 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 2380 240 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {RG2 W=0.35 L=100} 2420 220 0 0 0.2 0.2 {}
T {narrow for area} 2420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 360 0 0 {name=RG3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l120 sig_type=std_logic lab=rg3}
C {devices/lab_pin.sym} 2400 390 0 0 {name=l121 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 2380 360 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {RG3 W=0.35 L=100} 2420 340 0 0 0.2 0.2 {}
T {narrow for area} 2420 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 480 0 0 {name=RG4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 450 0 0 {name=l123 sig_type=std_logic lab=rg4}
C {devices/lab_pin.sym} 2400 510 0 0 {name=l124 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 2380 480 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {RG4 W=0.35 L=100} 2420 460 0 0 0.2 0.2 {}
T {narrow for area} 2420 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RG5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l126 sig_type=std_logic lab=rg5}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l127 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {RG5 W=0.35 L=100} 2420 580 0 0 0.2 0.2 {}
T {narrow for area} 2420 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 720 0 0 {name=RG6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 690 0 0 {name=l129 sig_type=std_logic lab=rg6}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l130 sig_type=std_logic lab=rg7}
C {devices/lab_pin.sym} 2380 720 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {RG6 W=0.35 L=100} 2420 700 0 0 0.2 0.2 {}
T {narrow for area} 2420 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 840 0 0 {name=RG7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 810 0 0 {name=l132 sig_type=std_logic lab=rg7}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l133 sig_type=std_logic lab=rg8}
C {devices/lab_pin.sym} 2380 840 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {RG7 W=0.35 L=100} 2420 820 0 0 0.2 0.2 {}
T {narrow for area} 2420 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 960 0 0 {name=RG8
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l135 sig_type=std_logic lab=rg8}
C {devices/lab_pin.sym} 2400 990 0 0 {name=l136 sig_type=std_logic lab=rg9}
C {devices/lab_pin.sym} 2380 960 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {RG8 W=0.35 L=100} 2420 940 0 0 0.2 0.2 {}
T {narrow for area} 2420 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1080 0 0 {name=RG9
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1050 0 0 {name=l138 sig_type=std_logic lab=rg9}
C {devices/lab_pin.sym} 2400 1110 0 0 {name=l139 sig_type=std_logic lab=rg10}
C {devices/lab_pin.sym} 2380 1080 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {RG9 W=0.35 L=100} 2420 1060 0 0 0.2 0.2 {}
T {narrow for area} 2420 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=RG10
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l141 sig_type=std_logic lab=rg10}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l142 sig_type=std_logic lab=rg11}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {RG10 W=0.35 L=100} 2420 1180 0 0 0.2 0.2 {}
T {narrow for area} 2420 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1320 0 0 {name=RG11
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1290 0 0 {name=l144 sig_type=std_logic lab=rg11}
C {devices/lab_pin.sym} 2400 1350 0 0 {name=l145 sig_type=std_logic lab=rg12}
C {devices/lab_pin.sym} 2380 1320 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {RG11 W=0.35 L=100} 2420 1300 0 0 0.2 0.2 {}
T {narrow for area} 2420 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1440 0 0 {name=RG12
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1410 0 0 {name=l147 sig_type=std_logic lab=rg12}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l148 sig_type=std_logic lab=rg13}
C {devices/lab_pin.sym} 2380 1440 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {RG12 W=0.35 L=100} 2420 1420 0 0 0.2 0.2 {}
T {narrow for area} 2420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1560 0 0 {name=RG13
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l150 sig_type=std_logic lab=rg13}
C {devices/lab_pin.sym} 2400 1590 0 0 {name=l151 sig_type=std_logic lab=rg14}
C {devices/lab_pin.sym} 2380 1560 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {RG13 W=0.35 L=100} 2420 1540 0 0 0.2 0.2 {}
T {narrow for area} 2420 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1680 0 0 {name=RG14
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1650 0 0 {name=l153 sig_type=std_logic lab=rg14}
C {devices/lab_pin.sym} 2400 1710 0 0 {name=l154 sig_type=std_logic lab=rg15}
C {devices/lab_pin.sym} 2380 1680 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {RG14 W=0.35 L=100} 2420 1660 0 0 0.2 0.2 {}
T {narrow for area} 2420 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=RG15
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l156 sig_type=std_logic lab=rg15}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l157 sig_type=std_logic lab=rg16}
C {devices/lab_pin.sym} 2380 1800 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {RG15 W=0.35 L=100} 2420 1780 0 0 0.2 0.2 {}
T {narrow for area} 2420 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1920 0 0 {name=RG16
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1890 0 0 {name=l159 sig_type=std_logic lab=rg16}
C {devices/lab_pin.sym} 2400 1950 0 0 {name=l160 sig_type=std_logic lab=rg17}
C {devices/lab_pin.sym} 2380 1920 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {RG16 W=0.35 L=100} 2420 1900 0 0 0.2 0.2 {}
T {narrow for area} 2420 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2040 0 0 {name=RG17
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 2010 0 0 {name=l162 sig_type=std_logic lab=rg17}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l163 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 2040 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {RG17 W=0.35 L=100} 2420 2020 0 0 0.2 0.2 {}
T {narrow for area} 2420 2045 0 0 0.2 0.2 {}
