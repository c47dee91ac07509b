v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 70 60 70 {}
L 4 60 70 60 -70 {}
L 4 60 -70 -60 -70 {}
L 7 -60 -50 -80 -50 {}
L 7 -60 -10 -80 -10 {}
L 7 -60 10 -80 10 {}
L 7 -60 30 -80 30 {}
L 7 -60 50 -80 50 {}
L 7 60 -50 80 -50 {}
L 7 60 -30 80 -30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBN dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=EH dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=ER dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=DH dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=inout}
T {VDD} -55 -54 0 0 0.2 0.2 {}
T {VBN} -55 -14 0 0 0.2 0.2 {}
T {EH} -55 6 0 0 0.2 0.2 {}
T {ER} -55 26 0 0 0.2 0.2 {}
T {VSS} -55 46 0 0 0.2 0.2 {}
T {DH} 55 -54 0 1 0.2 0.2 {}
T {OUT} 55 -34 0 1 0.2 0.2 {}
T {@symname} -55 -90 0 0 0.25 0.25 {}
T {@name} -55 75 0 0 0.2 0.2 {}
