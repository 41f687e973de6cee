v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=band}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=gnd}
C {opin.sym} -400 -300 0 0 {name=p6 lab=drv}
C {opin.sym} -400 -280 0 0 {name=p7 lab=enh}
C {opin.sym} -400 -260 0 0 {name=p8 lab=enhb}
T {input inverters on vddl} -120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MP1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -510 0 1 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {pull-up sized for 1.08 v vddl} 60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l5 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} -20 -360 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -360 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {minimum length pull-down} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l9 sig_type=std_logic lab=band_bar}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=band}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=vddl}
T {pull-up sized for 1.08 v vddl} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l13 sig_type=std_logic lab=band_bar}
C {lab_pin.sym} -20 -80 0 0 {name=l14 sig_type=std_logic lab=band}
C {lab_pin.sym} 20 -50 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -80 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {minimum length pull-down} 60 -100 0 0 0.2 0.2 {}
T {enable level shifter} 380 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -480 0 0 {name=MP3
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -450 0 1 {name=l17 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 480 -480 0 0 {name=l18 sig_type=std_logic lab=shift_en_p}
C {lab_pin.sym} 520 -510 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 -480 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {weak long latch load} 560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MP4
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -450 0 1 {name=l21 sig_type=std_logic lab=shift_en_p}
C {lab_pin.sym} 780 -480 0 0 {name=l22 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 820 -510 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 -480 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {weak long latch load} 860 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -360 0 0 {name=MN3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -390 0 1 {name=l25 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 480 -360 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -330 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 -360 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {overpowers latch at 1.08 v gate} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -360 0 0 {name=MN4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -390 0 1 {name=l29 sig_type=std_logic lab=shift_en_p}
C {lab_pin.sym} 780 -360 0 0 {name=l30 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 820 -330 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 -360 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {overpowers latch at 1.08 v gate} 860 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -480 0 0 {name=MP5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -450 0 1 {name=l33 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1080 -480 0 0 {name=l34 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 1120 -510 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1120 -480 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {drives enh and enhb inverter} 1160 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -360 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -390 0 1 {name=l37 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1080 -360 0 0 {name=l38 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 1120 -330 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 -360 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {drives enh and enhb inverter} 1160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -480 0 0 {name=MP6
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -450 0 1 {name=l41 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1380 -480 0 0 {name=l42 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1420 -510 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 -480 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {bias switch gates, about 0.2 pf} 1460 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=MN6
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -390 0 1 {name=l45 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1380 -360 0 0 {name=l46 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1420 -330 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 -360 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {fast fall turns bias on} 1460 -380 0 0 0.2 0.2 {}
T {band level shifter and output} 380 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -160 0 0 {name=MP7
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l49 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 480 -160 0 0 {name=l50 sig_type=std_logic lab=shift_drv_p}
C {lab_pin.sym} 520 -190 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 -160 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {weak long latch load} 560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -160 0 0 {name=MP8
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l53 sig_type=std_logic lab=shift_drv_p}
C {lab_pin.sym} 780 -160 0 0 {name=l54 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 820 -190 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 -160 0 1 {name=l56 sig_type=std_logic lab=vcc}
T {weak long latch load} 860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -40 0 0 {name=MN7
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -70 0 1 {name=l57 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 480 -40 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -10 0 1 {name=l59 sig_type=std_logic lab=shift_drv_mid}
C {lab_pin.sym} 520 -40 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {series pair, twice single width} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MN8
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 50 0 1 {name=l61 sig_type=std_logic lab=shift_drv_mid}
C {lab_pin.sym} 480 80 0 0 {name=l62 sig_type=std_logic lab=band}
C {lab_pin.sym} 520 110 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 80 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {series pair, twice single width} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MN9
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -70 0 1 {name=l65 sig_type=std_logic lab=shift_drv_p}
C {lab_pin.sym} 780 -40 0 0 {name=l66 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 820 -10 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 -40 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {overpowers latch at 1.08 v gate} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MN10
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=l69 sig_type=std_logic lab=shift_drv_p}
C {lab_pin.sym} 780 80 0 0 {name=l70 sig_type=std_logic lab=band_bar}
C {lab_pin.sym} 820 110 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 80 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {overpowers latch at 1.08 v gate} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -160 0 0 {name=MP9
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -130 0 1 {name=l73 sig_type=std_logic lab=drv_stage}
C {lab_pin.sym} 1080 -160 0 0 {name=l74 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 1120 -190 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1120 -160 0 1 {name=l76 sig_type=std_logic lab=vcc}
T {light load on latch node} 1160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -40 0 0 {name=MN11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -70 0 1 {name=l77 sig_type=std_logic lab=drv_stage}
C {lab_pin.sym} 1080 -40 0 0 {name=l78 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 1120 -10 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 -40 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {light load on latch node} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -160 0 0 {name=MP10
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l81 sig_type=std_logic lab=drv_gate}
C {lab_pin.sym} 1380 -160 0 0 {name=l82 sig_type=std_logic lab=drv_stage}
C {lab_pin.sym} 1420 -190 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 -160 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {drives output pmos gate} 1460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=MN12
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -70 0 1 {name=l85 sig_type=std_logic lab=drv_gate}
C {lab_pin.sym} 1380 -40 0 0 {name=l86 sig_type=std_logic lab=drv_stage}
C {lab_pin.sym} 1420 -10 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 -40 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {drives output pmos gate} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -160 0 0 {name=MP11
l=0.4u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -130 0 1 {name=l89 sig_type=std_logic lab=drv}
C {lab_pin.sym} 1680 -160 0 0 {name=l90 sig_type=std_logic lab=drv_gate}
C {lab_pin.sym} 1720 -190 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1720 -160 0 1 {name=l92 sig_type=std_logic lab=vcc}
T {1 ma at under 80 mv drop} 1760 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -40 0 0 {name=MN13
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -70 0 1 {name=l93 sig_type=std_logic lab=drv}
C {lab_pin.sym} 1680 -40 0 0 {name=l94 sig_type=std_logic lab=drv_gate}
C {lab_pin.sym} 1720 -10 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 -40 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {holds switch base at gnd} 1760 -60 0 0 0.2 0.2 {}
T {pin pull-downs and vcc defaults} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN14
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l97 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 280 0 0 {name=l98 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 310 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 280 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {gate on vddl, 0.2 to 0.9 ua from a high pin} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN15
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l101 sig_type=std_logic lab=band}
C {lab_pin.sym} -20 400 0 0 {name=l102 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 430 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 400 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {gate on vddl, 0.2 to 0.9 ua from a high pin} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 280 0 0 {name=MP12
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 310 0 1 {name=l105 sig_type=std_logic lab=shift_en_n}
C {lab_pin.sym} 480 280 0 0 {name=l106 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 520 250 0 1 {name=l107 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 280 0 1 {name=l108 sig_type=std_logic lab=vcc}
T {long, 0.15 ua while on, 0.5 ua or more without vddl} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MP13
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 430 0 1 {name=l109 sig_type=std_logic lab=shift_drv_n}
C {lab_pin.sym} 480 400 0 0 {name=l110 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 520 370 0 1 {name=l111 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 400 0 1 {name=l112 sig_type=std_logic lab=vcc}
T {long, 0.15 ua while on, 0.5 ua or more without vddl} 560 380 0 0 0.2 0.2 {}
