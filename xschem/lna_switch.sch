v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverse mode, nx 10 for ron near 9 ohm} 60 -10 0 0 0.2 0.2 {}
T {3.2k sets 0.5 ma of base drive} -110 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=drv}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l_Q1_c lab=gnd}
C {lab_pin.sym} -20 0 0 0 {name=l_Q1_b lab=base}
C {lab_pin.sym} 20 30 0 1 {name=l_Q1_e lab=rf}
C {lab_pin.sym} 20 0 0 1 {name=l_Q1_s lab=gnd}
C {sg13g2_pr/rppd.sym} -150 0 0 0 {name=RB
w=1e-6
l=12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -150 -30 0 0 {name=l_RB_p lab=drv}
C {lab_pin.sym} -150 30 0 0 {name=l_RB_m lab=base}
