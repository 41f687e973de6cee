v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters on vddl} -120 -640 0 0 0.2 0.2 {}
T {pull-up sized for 1.08 v vddl} 100 -540 0 0 0.2 0.2 {}
T {minimum length pull-down} 100 -420 0 0 0.2 0.2 {}
T {pull-up sized for 1.08 v vddl} 100 -80 0 0 0.2 0.2 {}
T {minimum length pull-down} 100 40 0 0 0.2 0.2 {}
T {enable level shifter} 440 -640 0 0 0.2 0.2 {}
T {weak long latch load} 1160 -540 0 0 0.2 0.2 {}
T {weak long latch load} 420 -540 0 0 0.2 0.2 {}
T {overpowers latch at 1.08 v gate} 1160 -380 0 0 0.2 0.2 {}
T {overpowers latch at 1.08 v gate} 400 -400 0 0 0.2 0.2 {}
T {drives enh and enhb inverter} 1540 -500 0 0 0.2 0.2 {}
T {drives enh and enhb inverter} 1540 -380 0 0 0.2 0.2 {}
T {bias switch gates, about 0.2 pf} 1940 -500 0 0 0.2 0.2 {}
T {fast fall turns bias on} 1940 -380 0 0 0.2 0.2 {}
T {band level shifter and output} 440 -160 0 0 0.2 0.2 {}
T {weak long latch load} 1160 -80 0 0 0.2 0.2 {}
T {weak long latch load} 420 -80 0 0 0.2 0.2 {}
T {series pair, twice single width} 1160 80 0 0 0.2 0.2 {}
T {series pair, twice single width} 1160 200 0 0 0.2 0.2 {}
T {overpowers latch at 1.08 v gate} 700 150 0 0 0.2 0.2 {}
T {overpowers latch at 1.08 v gate} 440 170 0 0 0.2 0.2 {}
T {light load on latch node} 1540 -40 0 0 0.2 0.2 {}
T {light load on latch node} 1540 80 0 0 0.2 0.2 {}
T {drives output pmos gate} 1940 -40 0 0 0.2 0.2 {}
T {drives output pmos gate} 1940 80 0 0 0.2 0.2 {}
T {1 ma at under 80 mv drop} 2340 -40 0 0 0.2 0.2 {}
T {holds switch base at gnd} 2340 80 0 0 0.2 0.2 {}
T {pin pull-downs and vcc defaults} -120 420 0 0 0.2 0.2 {}
T {gate on vddl, 0.2 to 0.9 ua from a high pin} 100 580 0 0 0.2 0.2 {}
T {gate on vddl, 0.2 to 0.9 ua from a high pin} 600 580 0 0 0.2 0.2 {}
T {long, 0.15 ua while on, 0.5 ua or more without vddl} 1100 580 0 0 0.2 0.2 {}
T {long, 0.15 ua while on, 0.5 ua or more without vddl} 1600 580 0 0 0.2 0.2 {}
N 20 -520 20 -550 {}
N 20 -550 20 -680 {}
N 660 -520 660 -550 {}
N 660 -550 660 -720 {}
N 1060 -520 1060 -550 {}
N 1060 -550 1060 -720 {}
N 1460 -480 1460 -510 {}
N 1460 -510 1460 -720 {}
N 1860 -480 1860 -510 {}
N 1860 -510 1860 -720 {}
N 20 -400 20 -370 {}
N 20 -370 20 -300 {}
N 660 -360 660 -330 {}
N 660 -330 660 -300 {}
N 1060 -360 1060 -330 {}
N 1060 -330 1060 -300 {}
N 1460 -360 1460 -330 {}
N 1460 -330 1460 -300 {}
N 1860 -360 1860 -330 {}
N 1860 -330 1860 -300 {}
N -400 -680 20 -680 {}
N -400 -720 660 -720 {}
N 660 -720 1060 -720 {}
N 1060 -720 1460 -720 {}
N 1460 -720 1860 -720 {}
N -40 -300 20 -300 {}
N 20 -300 660 -300 {}
N 660 -300 1060 -300 {}
N 1060 -300 1460 -300 {}
N 1460 -300 1860 -300 {}
N -20 -520 -40 -520 {}
N -40 -520 -40 -460 {}
N -40 -460 -40 -400 {}
N -40 -400 -20 -400 {}
N 20 -490 20 -460 {}
N 20 -460 20 -430 {}
N -400 -460 -40 -460 {}
N 20 -460 160 -460 {}
N 160 -460 300 -460 {}
N 300 -460 300 -360 {}
N 300 -360 620 -360 {}
N 660 -490 660 -460 {}
N 660 -460 660 -450 {}
N 660 -450 660 -390 {}
N 1060 -490 1060 -460 {}
N 1060 -460 1060 -420 {}
N 1060 -420 1060 -390 {}
N 700 -520 720 -520 {}
N 720 -520 1000 -460 {}
N 1000 -460 1060 -460 {}
N 1020 -520 1000 -520 {}
N 1000 -520 720 -460 {}
N 720 -460 660 -460 {}
N 1020 -360 980 -360 {}
N 1420 -480 1400 -480 {}
N 1400 -480 1400 -420 {}
N 1400 -420 1400 -360 {}
N 1400 -360 1420 -360 {}
N 1460 -450 1460 -420 {}
N 1460 -420 1460 -390 {}
N 1060 -420 1200 -420 {}
N 1200 -420 1400 -420 {}
N 1820 -480 1800 -480 {}
N 1800 -480 1800 -420 {}
N 1800 -420 1800 -360 {}
N 1800 -360 1820 -360 {}
N 1860 -450 1860 -420 {}
N 1860 -420 1860 -390 {}
N 1460 -420 1600 -420 {}
N 1600 -420 1800 -420 {}
N 1860 -420 2600 -420 {}
N 2520 -580 2600 -580 {}
N 20 -60 20 -90 {}
N 20 -90 20 -180 {}
N 660 -60 660 -90 {}
N 660 -90 660 -220 {}
N 1060 -60 1060 -90 {}
N 1060 -90 1060 -220 {}
N 1460 -20 1460 -50 {}
N 1460 -50 1460 -220 {}
N 1860 -20 1860 -50 {}
N 1860 -50 1860 -220 {}
N 2260 -20 2260 -50 {}
N 2260 -50 2260 -220 {}
N 20 60 20 90 {}
N 20 90 20 320 {}
N 420 100 420 130 {}
N 420 130 420 320 {}
N 660 100 660 130 {}
N 660 130 660 320 {}
N 1060 220 1060 250 {}
N 1060 250 1060 320 {}
N 1460 100 1460 130 {}
N 1460 130 1460 320 {}
N 1860 100 1860 130 {}
N 1860 130 1860 320 {}
N 2260 100 2260 130 {}
N 2260 130 2260 320 {}
N -40 -180 20 -180 {}
N 600 -220 660 -220 {}
N 660 -220 1060 -220 {}
N 1060 -220 1460 -220 {}
N 1460 -220 1860 -220 {}
N 1860 -220 2260 -220 {}
N -400 320 20 320 {}
N 20 320 420 320 {}
N 420 320 660 320 {}
N 660 320 1060 320 {}
N 1060 320 1140 320 {}
N 1140 320 1460 320 {}
N 1460 320 1860 320 {}
N 1860 320 2260 320 {}
N -20 -60 -40 -60 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 60 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -400 0 -40 0 {}
N 20 0 100 0 {}
N 100 0 200 0 {}
N 200 0 200 100 {}
N 200 100 380 100 {}
N 660 -30 660 0 {}
N 660 0 660 40 {}
N 660 40 660 70 {}
N 420 70 420 40 {}
N 420 40 540 40 {}
N 540 40 660 40 {}
N 620 100 580 100 {}
N 1060 -30 1060 0 {}
N 1060 0 1060 40 {}
N 1060 40 1060 70 {}
N 700 -60 720 -60 {}
N 720 -60 1000 0 {}
N 1000 0 1060 0 {}
N 1020 -60 1000 -60 {}
N 1000 -60 720 0 {}
N 720 0 660 0 {}
N 1060 130 1060 160 {}
N 1060 160 1060 190 {}
N 1060 100 1140 100 {}
N 1140 100 1140 320 {}
N 1020 100 980 100 {}
N 1020 220 980 220 {}
N 1420 -20 1400 -20 {}
N 1400 -20 1400 40 {}
N 1400 40 1400 100 {}
N 1400 100 1420 100 {}
N 1460 10 1460 40 {}
N 1460 40 1460 70 {}
N 1060 40 1200 40 {}
N 1200 40 1400 40 {}
N 1820 -20 1800 -20 {}
N 1800 -20 1800 40 {}
N 1800 40 1800 100 {}
N 1800 100 1820 100 {}
N 1860 10 1860 40 {}
N 1860 40 1860 70 {}
N 1460 40 1660 40 {}
N 1660 40 1800 40 {}
N 2220 -20 2200 -20 {}
N 2200 -20 2200 40 {}
N 2200 40 2200 100 {}
N 2200 100 2220 100 {}
N 2260 10 2260 40 {}
N 2260 40 2260 70 {}
N 1860 40 2060 40 {}
N 2060 40 2200 40 {}
N 2260 40 2600 40 {}
N 20 600 20 630 {}
N 20 630 20 700 {}
N 20 570 20 520 {}
N -20 600 -60 600 {}
N 520 600 520 630 {}
N 520 630 520 700 {}
N 520 570 520 520 {}
N 480 600 440 600 {}
N 1020 600 1020 570 {}
N 1020 570 1020 480 {}
N 1020 630 1020 680 {}
N 980 600 940 600 {}
N 1520 600 1520 570 {}
N 1520 570 1520 480 {}
N 1520 630 1520 680 {}
N 1480 600 1440 600 {}
N -40 700 20 700 {}
N 20 700 520 700 {}
N 960 480 1020 480 {}
N 1020 480 1520 480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MP1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -520 0 0 {name=MP3
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -520 0 1 {name=MP4
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -360 0 0 {name=MN3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -360 0 0 {name=MN4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -480 0 0 {name=MP5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -360 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -480 0 0 {name=MP6
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -360 0 0 {name=MN6
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=MP7
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -60 0 1 {name=MP8
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=MN7
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MN8
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 0 0 {name=MN9
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN10
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -20 0 0 {name=MP9
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=MN11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -20 0 0 {name=MP10
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 100 0 0 {name=MN12
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -20 0 0 {name=MP11
l=0.4u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 100 0 0 {name=MN13
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN14
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MN15
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MP12
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MP13
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} -400 0 0 0 {name=p1 lab=band}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -680 0 1 {name=p3 lab=vddl}
C {iopin.sym} -400 -720 0 1 {name=p4 lab=vcc}
C {iopin.sym} -400 320 0 1 {name=p5 lab=gnd}
C {opin.sym} 2600 40 0 0 {name=p6 lab=drv}
C {opin.sym} 2600 -580 0 0 {name=p7 lab=enh}
C {opin.sym} 2600 -420 0 0 {name=p8 lab=enhb}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} 980 -360 0 0 {name=l2 lab=en}
C {lab_pin.sym} 2520 -580 0 0 {name=l3 lab=enh}
C {lab_pin.sym} -40 -180 0 0 {name=l4 lab=vddl}
C {lab_pin.sym} 600 -220 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=en_bar}
C {lab_wire.sym} 1060 160 0 0 {name=l7 lab=shift_drv_mid}
C {lab_pin.sym} 980 100 0 0 {name=l8 lab=en}
C {lab_pin.sym} 980 220 0 0 {name=l9 lab=band}
C {lab_wire.sym} 1660 40 0 0 {name=l10 lab=drv_stage}
C {lab_wire.sym} 2060 40 0 0 {name=l11 lab=drv_gate}
C {lab_wire.sym} 1200 40 0 0 {name=l12 lab=shift_drv_n}
C {lab_wire.sym} 540 40 0 0 {name=l13 lab=shift_drv_p}
C {lab_wire.sym} 100 0 0 0 {name=l14 lab=band_bar}
C {lab_wire.sym} 160 -460 0 0 {name=l15 lab=en_bar}
C {lab_wire.sym} 1200 -420 0 0 {name=l16 lab=shift_en_n}
C {lab_wire.sym} 660 -450 1 0 {name=l17 lab=shift_en_p}
C {lab_wire.sym} 1600 -420 0 0 {name=l18 lab=enh}
C {lab_pin.sym} 20 520 0 0 {name=l19 lab=en}
C {lab_pin.sym} -60 600 0 0 {name=l20 lab=vddl}
C {lab_pin.sym} 520 520 0 0 {name=l21 lab=band}
C {lab_pin.sym} 440 600 0 0 {name=l22 lab=vddl}
C {lab_pin.sym} 1020 680 0 0 {name=l23 lab=shift_en_n}
C {lab_pin.sym} 940 600 0 0 {name=l24 lab=vddl}
C {lab_pin.sym} 1520 680 0 0 {name=l25 lab=shift_drv_n}
C {lab_pin.sym} 1440 600 0 0 {name=l26 lab=vddl}
C {lab_pin.sym} -40 700 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 960 480 0 0 {name=l28 lab=vcc}
