v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverse mode, nx 10 for ron near 9 ohm} 100 40 0 0 0.2 0.2 {}
T {3.2k sets 0.5 ma of base drive} -260 100 0 0 0.2 0.2 {}
N -300 0 -140 0 {}
N -140 60 -80 60 {}
N -80 60 -20 60 {}
N 20 30 20 -40 {}
N 20 -40 240 -40 {}
N 20 90 20 160 {}
N 20 60 60 60 {}
N 60 60 60 160 {}
N -300 160 20 160 {}
N 20 160 60 160 {}
C {iopin.sym} 240 -40 0 0 {name=p1 lab=rf}
C {ipin.sym} -300 0 0 0 {name=p2 lab=drv}
C {iopin.sym} -300 160 0 1 {name=p3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 60 2 1 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/rppd.sym} -140 30 0 0 {name=RB
w=1e-6
l=12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} -80 60 0 0 {name=l1 lab=base}
