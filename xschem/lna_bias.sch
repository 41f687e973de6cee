v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat core} -120 -560 0 0 0.2 0.2 {}
T {switches the 78 ua feed} 60 -500 0 0 0.2 0.2 {}
T {21.8k, feed from vcc so no zero-current state} 30 -380 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} 60 -260 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} -240 -260 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} -540 -260 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} -840 -260 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 60 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 360 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 660 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 960 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 1260 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 1560 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 1860 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2160 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2460 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2760 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3060 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3360 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3660 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3960 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4260 380 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4560 380 0 0 0.2 0.2 {}
T {662, delta vbe sets 105 ua} -270 400 0 0 0.2 0.2 {}
T {26.9k, takes vbe/r9 out, so ic rises 19% to 85 c} -570 400 0 0 0.2 0.2 {}
T {pmos mirror, 40 ua units of 4u} 1400 -960 0 0 0.2 0.2 {}
T {two units, 80 ua} 1460 -720 0 0 0.2 0.2 {}
T {3.25k, 0.26 v degeneration} 1430 -880 0 0 0.2 0.2 {}
T {holds mirror off when disabled} 2060 -720 0 0 0.2 0.2 {}
T {27 units, 1.08 ma ptat} 2460 -720 0 0 0.2 0.2 {}
T {241 ohm, 0.26 v degeneration} 2430 -880 0 0 0.2 0.2 {}
T {26 units, 1.04 ma ptat} 2860 -720 0 0 0.2 0.2 {}
T {250 ohm, 0.26 v degeneration} 2830 -880 0 0 0.2 0.2 {}
T {reference trims} 780 -240 0 0 0.2 0.2 {}
T {switch for 42 ua trim} 960 -180 0 0 0.2 0.2 {}
T {34.7k, sets stage 1 at 4.5 ma} 950 -60 0 0 0.2 0.2 {}
T {switch for 40 ua trim} 1260 -180 0 0 0.2 0.2 {}
T {36.05k, sets stage 2 at 6.5 ma} 1250 -60 0 0 0.2 0.2 {}
T {cascode dividers} 1480 -560 0 0 0.2 0.2 {}
T {150 ohm on, part of the top leg} 1660 -500 0 0 0.2 0.2 {}
T {1.98k, 1.8k thevenin} 1650 -380 0 0 0.2 0.2 {}
T {11.25k, 0.84 of vcc} 1650 -260 0 0 0.2 0.2 {}
T {150 ohm on, part of the top leg} 1960 -500 0 0 0.2 0.2 {}
T {1.98k, 1.8k thevenin} 1950 -380 0 0 0.2 0.2 {}
T {11.25k, 0.84 of vcc} 1950 -260 0 0 0.2 0.2 {}
T {base clamps} 1480 -120 0 0 0.2 0.2 {}
T {grounds base, leakage only} 1660 -60 0 0 0.2 0.2 {}
T {grounds base, leakage only} 1960 -60 0 0 0.2 0.2 {}
T {grounds base, leakage only} 2260 -60 0 0 0.2 0.2 {}
T {grounds base, leakage only} 2560 -60 0 0 0.2 0.2 {}
T {grounds base, leakage only} 2860 -60 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=enh}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=enhb}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=gnd}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vb1}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vb2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vcas1}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vcas2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MP1
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=core_top}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 20 -510 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1
w=5e-07
l=4.215e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l5 sig_type=std_logic lab=core_top}
C {lab_pin.sym} 0 -330 0 0 {name=l6 sig_type=std_logic lab=ptat_base}
C {sg13g2_pr/npn13G2.sym} 0 -240 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -20 -240 0 0 {name=l8 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 20 -210 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -240 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -300 -240 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -280 -270 0 1 {name=l11 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -320 -240 0 0 {name=l12 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -280 -210 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -280 -240 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -240 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -580 -270 0 1 {name=l15 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -620 -240 0 0 {name=l16 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -580 -210 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -580 -240 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -900 -240 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -880 -270 0 1 {name=l19 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -920 -240 0 0 {name=l20 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -880 -210 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -880 -240 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 320 370 0 1 {name=l27 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 280 400 0 0 {name=l28 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 320 430 0 1 {name=l29 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 320 400 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q2c
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 620 370 0 1 {name=l31 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 620 430 0 1 {name=l33 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 620 400 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=Q2d
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 920 430 0 1 {name=l37 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 920 400 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q2e
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1180 400 0 0 {name=l40 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 1220 430 0 1 {name=l41 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q2f
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 1520 370 0 1 {name=l43 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1480 400 0 0 {name=l44 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 1520 430 0 1 {name=l45 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 1520 400 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Q2g
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 1820 370 0 1 {name=l47 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1780 400 0 0 {name=l48 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 1820 430 0 1 {name=l49 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 1820 400 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=Q2h
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 2120 370 0 1 {name=l51 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2080 400 0 0 {name=l52 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 2120 430 0 1 {name=l53 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 2120 400 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=Q2i
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 2420 370 0 1 {name=l55 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2380 400 0 0 {name=l56 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 2420 430 0 1 {name=l57 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 2420 400 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2700 400 0 0 {name=Q2j
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 2720 370 0 1 {name=l59 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2680 400 0 0 {name=l60 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 2720 430 0 1 {name=l61 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 2720 400 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 400 0 0 {name=Q2k
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 3020 370 0 1 {name=l63 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2980 400 0 0 {name=l64 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 3020 430 0 1 {name=l65 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 3020 400 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3300 400 0 0 {name=Q2l
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 3320 370 0 1 {name=l67 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3280 400 0 0 {name=l68 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 3320 430 0 1 {name=l69 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 3320 400 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3600 400 0 0 {name=Q2m
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 3620 370 0 1 {name=l71 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3580 400 0 0 {name=l72 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 3620 430 0 1 {name=l73 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 3620 400 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3900 400 0 0 {name=Q2n
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 3920 370 0 1 {name=l75 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3880 400 0 0 {name=l76 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 3920 430 0 1 {name=l77 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 3920 400 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4200 400 0 0 {name=Q2o
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 4220 370 0 1 {name=l79 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 4180 400 0 0 {name=l80 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 4220 430 0 1 {name=l81 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 4220 400 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4500 400 0 0 {name=Q2p
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 4520 370 0 1 {name=l83 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 4480 400 0 0 {name=l84 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 4520 430 0 1 {name=l85 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} 4520 400 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -300 420 0 0 {name=R2
w=2e-06
l=4.84e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -300 390 0 0 {name=l87 sig_type=std_logic lab=ptat_emitter}
C {lab_pin.sym} -300 450 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -600 420 0 0 {name=R9
w=5e-07
l=5.208e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -600 390 0 0 {name=l89 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} -600 450 0 0 {name=l90 sig_type=std_logic lab=ptat_emitter}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=MP2
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l91 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1380 -700 0 0 {name=l92 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1420 -730 0 1 {name=l93 sig_type=std_logic lab=diode_source}
C {lab_pin.sym} 1420 -700 0 1 {name=l94 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1400 -860 0 0 {name=RD
w=2e-06
l=2.481e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1400 -890 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1400 -830 0 0 {name=l96 sig_type=std_logic lab=diode_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -670 0 1 {name=l97 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1980 -700 0 0 {name=l98 sig_type=std_logic lab=enh}
C {lab_pin.sym} 2020 -730 0 1 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2020 -700 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=MP4
l=0.5u
w=108u
ng=27
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -670 0 1 {name=l101 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 2380 -700 0 0 {name=l102 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2420 -730 0 1 {name=l103 sig_type=std_logic lab=output1_source}
C {lab_pin.sym} 2420 -700 0 1 {name=l104 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 2400 -860 0 0 {name=RS1
w=6.5e-06
l=5.755e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 -890 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2400 -830 0 0 {name=l106 sig_type=std_logic lab=output1_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -700 0 0 {name=MP5
l=0.5u
w=104u
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -670 0 1 {name=l107 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 2780 -700 0 0 {name=l108 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2820 -730 0 1 {name=l109 sig_type=std_logic lab=output2_source}
C {lab_pin.sym} 2820 -700 0 1 {name=l110 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 2800 -860 0 0 {name=RS2
w=6.5e-06
l=5.985e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2800 -890 0 0 {name=l111 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2800 -830 0 0 {name=l112 sig_type=std_logic lab=output2_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -160 0 0 {name=MP6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 1 {name=l113 sig_type=std_logic lab=reference1_top}
C {lab_pin.sym} 880 -160 0 0 {name=l114 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 920 -190 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 -160 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 920 -40 0 0 {name=R3
w=5e-07
l=6.726e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 920 -70 0 0 {name=l117 sig_type=std_logic lab=reference1_top}
C {lab_pin.sym} 920 -10 0 0 {name=l118 sig_type=std_logic lab=vb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -160 0 0 {name=MP7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l119 sig_type=std_logic lab=reference2_top}
C {lab_pin.sym} 1180 -160 0 0 {name=l120 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1220 -190 0 1 {name=l121 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 -160 0 1 {name=l122 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1220 -40 0 0 {name=R4
w=5e-07
l=6.988e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1220 -70 0 0 {name=l123 sig_type=std_logic lab=reference2_top}
C {lab_pin.sym} 1220 -10 0 0 {name=l124 sig_type=std_logic lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -480 0 0 {name=MP8
l=0.4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -450 0 1 {name=l125 sig_type=std_logic lab=divider1_top}
C {lab_pin.sym} 1580 -480 0 0 {name=l126 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1620 -510 0 1 {name=l127 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 -480 0 1 {name=l128 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1620 -360 0 0 {name=R5
w=1e-06
l=7.39e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1620 -390 0 0 {name=l129 sig_type=std_logic lab=divider1_top}
C {lab_pin.sym} 1620 -330 0 0 {name=l130 sig_type=std_logic lab=vcas1}
C {sg13g2_pr/rppd.sym} 1620 -240 0 0 {name=R6
w=1e-06
l=4.326e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1620 -270 0 0 {name=l131 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1620 -210 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -480 0 0 {name=MP9
l=0.4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -450 0 1 {name=l133 sig_type=std_logic lab=divider2_top}
C {lab_pin.sym} 1880 -480 0 0 {name=l134 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1920 -510 0 1 {name=l135 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1920 -480 0 1 {name=l136 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1920 -360 0 0 {name=R7
w=1e-06
l=7.39e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1920 -390 0 0 {name=l137 sig_type=std_logic lab=divider2_top}
C {lab_pin.sym} 1920 -330 0 0 {name=l138 sig_type=std_logic lab=vcas2}
C {sg13g2_pr/rppd.sym} 1920 -240 0 0 {name=R8
w=1e-06
l=4.326e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1920 -270 0 0 {name=l139 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1920 -210 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -40 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -70 0 1 {name=l141 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1580 -40 0 0 {name=l142 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1620 -10 0 1 {name=l143 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 -40 0 1 {name=l144 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -40 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -70 0 1 {name=l145 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1880 -40 0 0 {name=l146 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1920 -10 0 1 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 -40 0 1 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -40 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -70 0 1 {name=l149 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 2180 -40 0 0 {name=l150 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 2220 -10 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2220 -40 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -40 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -70 0 1 {name=l153 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 2480 -40 0 0 {name=l154 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 2520 -10 0 1 {name=l155 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 -40 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -40 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -70 0 1 {name=l157 sig_type=std_logic lab=ptat_base}
C {lab_pin.sym} 2780 -40 0 0 {name=l158 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 2820 -10 0 1 {name=l159 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 -40 0 1 {name=l160 sig_type=std_logic lab=gnd}
