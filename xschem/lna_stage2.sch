v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nx 6, 1.1 ma per unit at 6.5 ma for gain at slow_hot} 60 190 0 0 0.2 0.2 {}
T {matches q1 so both run one density} 60 -10 0 0 0.2 0.2 {}
T {mirror reference 1:6 beside q1} -240 190 0 0 0.2 0.2 {}
T {9.2k, four times beta vt/ic of q1, against the area spread} -110 90 0 0 0.2 0.2 {}
T {55.2k, rb scaled by the 1:6 mirror ratio} -260 40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=gnd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=mid}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=6}
C {lab_pin.sym} 20 170 0 1 {name=l_Q1_c lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l_Q1_b lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l_Q1_e lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l_Q1_s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=6}
C {lab_pin.sym} 20 -30 0 1 {name=l_Q2_c lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l_Q2_b lab=vcas}
C {lab_pin.sym} 20 30 0 1 {name=l_Q2_e lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l_Q2_s lab=gnd}
C {sg13g2_pr/npn13G2.sym} -300 200 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -280 170 0 1 {name=l_QR_c lab=vb}
C {lab_pin.sym} -320 200 0 0 {name=l_QR_b lab=bref}
C {lab_pin.sym} -280 230 0 1 {name=l_QR_e lab=gnd}
C {lab_pin.sym} -280 200 0 1 {name=l_QR_s lab=gnd}
C {sg13g2_pr/rppd.sym} -150 100 0 0 {name=RB
w=0.5e-6
l=17.6e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -150 70 0 0 {name=l_RB_p lab=vb}
C {lab_pin.sym} -150 130 0 0 {name=l_RB_m lab=in}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=RBR
w=0.5e-6
l=106e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -300 20 0 0 {name=l_RBR_p lab=vb}
C {lab_pin.sym} -300 80 0 0 {name=l_RBR_m lab=bref}
