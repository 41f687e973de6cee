v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=in1}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=a}
C {iopin.sym} -900 -560 0 0 {name=p3 lab=in2}
C {iopin.sym} -900 -540 0 0 {name=p4 lab=b}
C {iopin.sym} -900 -520 0 0 {name=p5 lab=w}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=cb1}
C {iopin.sym} -900 -480 0 0 {name=p7 lab=cb2}
C {iopin.sym} -900 -460 0 0 {name=p8 lab=vcc}
C {iopin.sym} -900 -440 0 0 {name=p9 lab=vddl}
C {iopin.sym} -900 -420 0 0 {name=p10 lab=gnd}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=en}
C {ipin.sym} -900 -380 0 0 {name=p12 lab=band}
C {lna_stage1.sym} -400 -200 0 0 {name=x1}
C {lab_pin.sym} -250 -250 0 1 {name=l500 lab=in1}
C {lab_pin.sym} -250 -230 0 1 {name=l501 lab=a}
C {lab_pin.sym} -250 -210 0 1 {name=l502 lab=vb1}
C {lab_pin.sym} -250 -190 0 1 {name=l503 lab=vcas1}
C {lab_pin.sym} -250 -170 0 1 {name=l504 lab=gnd}
C {lab_pin.sym} -250 -150 0 1 {name=l505 lab=mid1}
C {lab_pin.sym} -250 -130 0 1 {name=l512 lab=base1}
T {stage 1, noise} -500 -290 0 0 0.2 0.2 {}
C {lna_stage2.sym} 300 -200 0 0 {name=x2}
C {lab_pin.sym} 450 -250 0 1 {name=l506 lab=in2}
C {lab_pin.sym} 450 -230 0 1 {name=l507 lab=b}
C {lab_pin.sym} 450 -210 0 1 {name=l508 lab=vb2}
C {lab_pin.sym} 450 -190 0 1 {name=l509 lab=vcas2}
C {lab_pin.sym} 450 -170 0 1 {name=l510 lab=gnd}
C {lab_pin.sym} 450 -150 0 1 {name=l511 lab=mid2}
C {lab_pin.sym} 450 -130 0 1 {name=l513 lab=base2}
T {stage 2, gain} 200 -290 0 0 0.2 0.2 {}
C {lna_switch.sym} 300 100 0 0 {name=x3}
C {lab_pin.sym} 450 90 0 1 {name=l11 lab=w}
C {lab_pin.sym} 150 90 0 0 {name=l12 lab=drv}
C {lab_pin.sym} 450 110 0 1 {name=l13 lab=gnd}
T {band switch} 200 10 0 0 0.2 0.2 {}
C {lna_driver.sym} -400 400 0 0 {name=x4}
C {lab_pin.sym} -550 350 0 0 {name=l14 lab=band}
C {lab_pin.sym} -550 370 0 0 {name=l15 lab=en}
C {lab_pin.sym} -250 350 0 1 {name=l16 lab=vddl}
C {lab_pin.sym} -250 370 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} -250 390 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} -250 410 0 1 {name=l19 lab=drv}
C {lab_pin.sym} -250 430 0 1 {name=l20 lab=enh}
C {lab_pin.sym} -250 450 0 1 {name=l21 lab=enhb}
T {en and band level shift} -500 310 0 0 0.2 0.2 {}
C {lna_bias.sym} 300 400 0 0 {name=x5}
C {lab_pin.sym} 150 350 0 0 {name=l22 lab=enh}
C {lab_pin.sym} 150 370 0 0 {name=l23 lab=enhb}
C {lab_pin.sym} 450 350 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 450 370 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 450 390 0 1 {name=l26 lab=vb1}
C {lab_pin.sym} 450 410 0 1 {name=l27 lab=vb2}
C {lab_pin.sym} 450 430 0 1 {name=l28 lab=vcas1}
C {lab_pin.sym} 450 450 0 1 {name=l29 lab=vcas2}
T {bias, switched by enh and enhb} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -500 0 0 {name=RD1
w=40e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -400 -530 0 0 {name=l30 lab=base1}
C {lab_pin.sym} -400 -470 0 0 {name=l31 lab=cb1}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RD2
w=40e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l32 lab=base2}
C {lab_pin.sym} 300 -470 0 0 {name=l33 lab=cb2}
T {5 ohm, damps the bypass resonance with its loop near 145 ghz, drawn as two 20 um halves} -360 -520 0 0 0.2 0.2 {}
T {5 ohm, as rd1} 340 -520 0 0 0.2 0.2 {}
C {capa.sym} -400 800 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} -400 770 0 0 {name=l34 lab=vb1}
C {lab_pin.sym} -400 830 0 0 {name=l35 lab=gnd}
C {capa.sym} -250 800 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} -250 770 0 0 {name=l36 lab=vb2}
C {lab_pin.sym} -250 830 0 0 {name=l37 lab=gnd}
C {capa.sym} -100 800 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} -100 770 0 0 {name=l38 lab=vcas1}
C {lab_pin.sym} -100 830 0 0 {name=l39 lab=gnd}
C {capa.sym} 50 800 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 50 770 0 0 {name=l40 lab=vcas2}
C {lab_pin.sym} 50 830 0 0 {name=l41 lab=gnd}
C {capa.sym} 200 800 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 200 770 0 0 {name=l42 lab=enh}
C {lab_pin.sym} 200 830 0 0 {name=l43 lab=gnd}
C {capa.sym} 350 800 0 0 {name=CW6
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 350 770 0 0 {name=l44 lab=enhb}
C {lab_pin.sym} 350 830 0 0 {name=l45 lab=gnd}
C {capa.sym} 500 800 0 0 {name=CW7
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 500 770 0 0 {name=l46 lab=drv}
C {lab_pin.sym} 500 830 0 0 {name=l47 lab=gnd}
C {capa.sym} 650 800 0 0 {name=CW8
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 650 770 0 0 {name=l48 lab=base1}
C {lab_pin.sym} 650 830 0 0 {name=l49 lab=gnd}
C {capa.sym} 800 800 0 0 {name=CW9
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 800 770 0 0 {name=l50 lab=base2}
C {lab_pin.sym} 800 830 0 0 {name=l51 lab=gnd}
T {estimated wire loads, 5 ff each, left out of the lvs netlist} -400 720 0 0 0.2 0.2 {}
