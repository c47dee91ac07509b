v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 30 20 30 {}
L 4 20 30 20 -30 {}
L 4 20 -30 -20 -30 {}
L 7 20 -20 40 -20 {}
L 7 -40 0 -20 0 {}
L 7 20 20 40 20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=E dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=VSS dir=inout}
T {E} 15 -24 0 1 0.2 0.2 {}
T {B} -15 -4 0 0 0.2 0.2 {}
T {VSS} 15 16 0 1 0.2 0.2 {}
T {@symname} -18 -50 0 0 0.25 0.25 {}
T {@name} -18 35 0 0 0.2 0.2 {}
