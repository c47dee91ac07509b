v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vr_pnp} -60 -120 0 0 0.4 0.4 {}
T {Largest kit pnp for the lowest 1/f noise and ideality spread} -60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=E}
C {devices/iopin.sym} -20 0 2 0 {name=p2 lab=B}
C {devices/iopin.sym} 20 30 0 0 {name=p3 lab=VSS}
