v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 40 -10 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -10 {}
L 7 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -35 6 0 0 0.2 0.2 {}
L 7 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -35 26 0 0 0.2 0.2 {}
L 7 -60 50 -40 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=PD dir=in}
T {PD} -35 46 0 0 0.2 0.2 {}
L 7 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=VBP dir=inout}
T {VBP} 35 6 0 1 0.2 0.2 {}
L 7 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=VBN dir=inout}
T {VBN} 35 26 0 1 0.2 0.2 {}
T {@symname} -38 -30 0 0 0.25 0.25 {}
T {@name} -38 75 0 0 0.2 0.2 {}
