v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nx 3, 1.3 ma per unit at 3.9 ma for gain at slow_hot} 810 190 0 0 0.2 0.2 {}
T {matches q1 so both run one density} 840 50 0 0 0.2 0.2 {}
T {about 1k, keeps the vcas route's capacitance off the base} 400 100 0 0 0.2 0.2 {}
T {mirror reference 1:3 beside q1} 200 380 0 0 0.2 0.2 {}
T {10.8k, three times beta vt/ic of q1, as c_in on this base slows the wake-up} 330 250 0 0 0.2 0.2 {}
T {32.5k, rb scaled by the 1:3 mirror ratio} -380 330 0 0 0.2 0.2 {}
N -400 60 470 60 {}
N 530 60 600 60 {}
N 600 60 700 60 {}
N 600 60 600 -100 {}
N 600 -100 960 -100 {}
N -400 200 300 200 {}
N 300 200 700 200 {}
N 300 240 300 200 {}
N -400 300 -100 300 {}
N -100 300 140 300 {}
N 140 300 300 300 {}
N -100 360 0 360 {}
N 0 360 100 360 {}
N 140 330 140 300 {}
N 140 390 140 440 {}
N 140 360 180 360 {}
N 180 360 180 440 {}
N 740 30 740 -40 {}
N 740 -40 960 -40 {}
N 740 90 740 130 {}
N 740 130 740 170 {}
N 740 130 960 130 {}
N 740 60 780 60 {}
N 740 230 740 440 {}
N 740 200 780 200 {}
N 780 200 780 440 {}
N -400 440 140 440 {}
N 140 440 180 440 {}
N 180 440 740 440 {}
N 740 440 780 440 {}
C {iopin.sym} -400 200 0 1 {name=p1 lab=in}
C {iopin.sym} 960 -40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 300 0 1 {name=p3 lab=vb}
C {iopin.sym} -400 60 0 1 {name=p4 lab=vcas}
C {iopin.sym} -400 440 0 1 {name=p5 lab=gnd}
C {iopin.sym} 960 130 0 0 {name=p6 lab=mid}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=cb}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=3}
C {sg13g2_pr/npn13G2.sym} 720 60 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=3}
C {lab_pin.sym} 780 60 0 1 {name=l1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 360 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} 300 270 2 0 {name=RB
w=0.5e-6
l=21.07e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -100 330 0 0 {name=RBR
w=0.5e-6
l=63.76e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} 0 360 0 0 {name=l2 lab=bref}
C {sg13g2_pr/rppd.sym} 500 60 1 0 {name=RF
w=0.5e-6
l=1.67e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
