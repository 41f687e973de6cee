v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat core} -100 -780 0 0 0.2 0.2 {}
T {switches the 116 ua feed} 80 -620 0 0 0.2 0.2 {}
T {14.4k, feed from vcc so no zero-current state} 160 -420 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} 260 10 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} 560 10 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} 860 10 0 0 0.2 0.2 {}
T {diode side, one of 4 nx 1} 1160 10 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 1960 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2260 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2560 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 2860 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3160 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3460 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 3760 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4060 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4360 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4660 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 4960 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 5260 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 5560 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 5860 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 6160 18 0 0 0.2 0.2 {}
T {one of 16 nx 5, area ratio 20} 6460 18 0 0 0.2 0.2 {}
T {949, delta vbe sets 92 ua} 1560 120 0 0 0.2 0.2 {}
T {61.1k, takes vbe/r9 out, so ic rises 16% to 85 c} 1560 -50 0 0 0.2 0.2 {}
T {pmos mirror, 40 ua units of 4u} 1800 -780 0 0 0.2 0.2 {}
T {two units, 80 ua} 2000 -520 0 0 0.2 0.2 {}
T {3.25k, 0.26 v degeneration} 2060 -620 0 0 0.2 0.2 {}
T {holds mirror off when disabled} 2380 -520 0 0 0.2 0.2 {}
T {32 units, 1.28 ma ptat} 4920 -2170 0 0 0.2 0.2 {}
T {203 ohm, 0.26 v degeneration} 4960 -2260 0 0 0.2 0.2 {}
T {32 units, 1.28 ma ptat} 4920 -1650 0 0 0.2 0.2 {}
T {203 ohm, 0.26 v degeneration} 4960 -1740 0 0 0.2 0.2 {}
T {reference trims} 5300 -2380 0 0 0.2 0.2 {}
T {switch for 29 ua trim} 5480 -2250 0 0 0.2 0.2 {}
T {50.7k, sets stage 1 at 3.9 ma} 5560 -2130 0 0 0.2 0.2 {}
T {switch for 29 ua trim} 5480 -1730 0 0 0.2 0.2 {}
T {50.7k, sets stage 2 at 6.5 ma} 5560 -1610 0 0 0.2 0.2 {}
T {cascode dividers} 4700 -1340 0 0 0.2 0.2 {}
T {150 ohm on, part of the top leg} 4880 -1210 0 0 0.2 0.2 {}
T {1.98k, 1.8k thevenin} 4960 -1090 0 0 0.2 0.2 {}
T {11.25k, 0.84 of vcc} 4960 -960 0 0 0.2 0.2 {}
T {150 ohm on, part of the top leg} 4880 -690 0 0 0.2 0.2 {}
T {1.98k, 1.8k thevenin} 4960 -570 0 0 0.2 0.2 {}
T {11.25k, 0.84 of vcc} 4960 -440 0 0 0.2 0.2 {}
T {base clamps} 5900 -2380 0 0 0.2 0.2 {}
T {grounds base, leakage only} 6080 -1990 0 0 0.2 0.2 {}
T {grounds base, leakage only} 6080 -1470 0 0 0.2 0.2 {}
T {grounds base, leakage only} 6080 -950 0 0 0.2 0.2 {}
T {grounds base, leakage only} 6080 -430 0 0 0.2 0.2 {}
T {grounds base, leakage only} 6880 -30 0 0 0.2 0.2 {}
N 0 -600 0 -630 {}
N 0 -630 0 -700 {}
N -600 -600 -40 -600 {}
N 0 -570 0 -500 {}
N 0 -500 0 -430 {}
N 0 -370 0 -80 {}
N 200 -30 200 -80 {}
N 160 0 160 -80 {}
N 200 30 200 200 {}
N 200 0 240 0 {}
N 240 0 240 200 {}
N 500 -30 500 -80 {}
N 460 0 460 -80 {}
N 500 30 500 200 {}
N 500 0 540 0 {}
N 540 0 540 200 {}
N 800 -30 800 -80 {}
N 760 0 760 -80 {}
N 800 30 800 200 {}
N 800 0 840 0 {}
N 840 0 840 200 {}
N 1100 -30 1100 -80 {}
N 1060 0 1060 -80 {}
N 1100 30 1100 200 {}
N 1100 0 1140 0 {}
N 1140 0 1140 200 {}
N 1900 -30 1900 -140 {}
N 1860 0 1860 -80 {}
N 1900 30 1900 60 {}
N 1900 0 1960 0 {}
N 2200 -30 2200 -140 {}
N 2160 0 2160 -80 {}
N 2200 30 2200 60 {}
N 2200 0 2260 0 {}
N 2500 -30 2500 -140 {}
N 2460 0 2460 -80 {}
N 2500 30 2500 60 {}
N 2500 0 2560 0 {}
N 2800 -30 2800 -140 {}
N 2760 0 2760 -80 {}
N 2800 30 2800 60 {}
N 2800 0 2860 0 {}
N 3100 -30 3100 -140 {}
N 3060 0 3060 -80 {}
N 3100 30 3100 60 {}
N 3100 0 3160 0 {}
N 3400 -30 3400 -140 {}
N 3360 0 3360 -80 {}
N 3400 30 3400 60 {}
N 3400 0 3460 0 {}
N 3700 -30 3700 -140 {}
N 3660 0 3660 -80 {}
N 3700 30 3700 60 {}
N 3700 0 3760 0 {}
N 4000 -30 4000 -140 {}
N 3960 0 3960 -80 {}
N 4000 30 4000 60 {}
N 4000 0 4060 0 {}
N 4300 -30 4300 -140 {}
N 4260 0 4260 -80 {}
N 4300 30 4300 60 {}
N 4300 0 4360 0 {}
N 4600 -30 4600 -140 {}
N 4560 0 4560 -80 {}
N 4600 30 4600 60 {}
N 4600 0 4660 0 {}
N 4900 -30 4900 -140 {}
N 4860 0 4860 -80 {}
N 4900 30 4900 60 {}
N 4900 0 4960 0 {}
N 5200 -30 5200 -140 {}
N 5160 0 5160 -80 {}
N 5200 30 5200 60 {}
N 5200 0 5260 0 {}
N 5500 -30 5500 -140 {}
N 5460 0 5460 -80 {}
N 5500 30 5500 60 {}
N 5500 0 5560 0 {}
N 5800 -30 5800 -140 {}
N 5760 0 5760 -80 {}
N 5800 30 5800 60 {}
N 5800 0 5860 0 {}
N 6100 -30 6100 -140 {}
N 6060 0 6060 -80 {}
N 6100 30 6100 60 {}
N 6100 0 6160 0 {}
N 6400 -30 6400 -140 {}
N 6360 0 6360 -80 {}
N 6400 30 6400 60 {}
N 6400 0 6460 0 {}
N 1400 -60 1400 -80 {}
N 1400 0 1400 60 {}
N 1400 60 1400 80 {}
N 1400 140 1400 200 {}
N 6800 -40 6800 -80 {}
N 6800 -10 6800 20 {}
N 6800 20 6800 200 {}
N 6760 -10 6720 -10 {}
N 0 -80 160 -80 {}
N 160 -80 200 -80 {}
N 200 -80 460 -80 {}
N 460 -80 500 -80 {}
N 500 -80 760 -80 {}
N 760 -80 800 -80 {}
N 800 -80 1060 -80 {}
N 1060 -80 1100 -80 {}
N 1100 -80 1400 -80 {}
N 1400 -80 1700 -80 {}
N 1700 -80 1860 -80 {}
N 1860 -80 2160 -80 {}
N 2160 -80 2460 -80 {}
N 2460 -80 2760 -80 {}
N 2760 -80 3060 -80 {}
N 3060 -80 3360 -80 {}
N 3360 -80 3660 -80 {}
N 3660 -80 3960 -80 {}
N 3960 -80 4260 -80 {}
N 4260 -80 4560 -80 {}
N 4560 -80 4860 -80 {}
N 4860 -80 5160 -80 {}
N 5160 -80 5460 -80 {}
N 5460 -80 5760 -80 {}
N 5760 -80 6060 -80 {}
N 6060 -80 6360 -80 {}
N 6360 -80 6800 -80 {}
N 1900 -140 2200 -140 {}
N 2200 -140 2500 -140 {}
N 2500 -140 2800 -140 {}
N 2800 -140 3100 -140 {}
N 3100 -140 3400 -140 {}
N 3400 -140 3700 -140 {}
N 3700 -140 4000 -140 {}
N 4000 -140 4300 -140 {}
N 4300 -140 4600 -140 {}
N 4600 -140 4900 -140 {}
N 4900 -140 5200 -140 {}
N 5200 -140 5500 -140 {}
N 5500 -140 5800 -140 {}
N 5800 -140 6100 -140 {}
N 6100 -140 6400 -140 {}
N 1400 60 1700 60 {}
N 1700 60 1900 60 {}
N 1900 60 2200 60 {}
N 2200 60 2500 60 {}
N 2500 60 2800 60 {}
N 2800 60 3100 60 {}
N 3100 60 3400 60 {}
N 3400 60 3700 60 {}
N 3700 60 4000 60 {}
N 4000 60 4300 60 {}
N 4300 60 4600 60 {}
N 4600 60 4900 60 {}
N 4900 60 5200 60 {}
N 5200 60 5500 60 {}
N 5500 60 5800 60 {}
N 5800 60 6100 60 {}
N 6100 60 6400 60 {}
N -600 200 200 200 {}
N 200 200 240 200 {}
N 240 200 500 200 {}
N 500 200 540 200 {}
N 540 200 800 200 {}
N 800 200 840 200 {}
N 840 200 1100 200 {}
N 1100 200 1140 200 {}
N 1140 200 1400 200 {}
N 1400 200 6800 200 {}
N -600 -700 0 -700 {}
N 0 -700 1900 -700 {}
N 1900 -700 2300 -700 {}
N 1900 -630 1900 -700 {}
N 1900 -570 1900 -550 {}
N 1900 -550 1900 -530 {}
N 1900 -500 1960 -500 {}
N 1860 -500 1840 -500 {}
N 1840 -500 1840 -420 {}
N 1840 -420 1900 -420 {}
N 1900 -470 1900 -420 {}
N 1900 -420 1900 -140 {}
N 2300 -500 2300 -530 {}
N 2300 -530 2300 -700 {}
N 2300 -470 2300 -420 {}
N 2300 -420 2100 -420 {}
N 2100 -420 1900 -420 {}
N 2260 -500 2220 -500 {}
N 4700 -2320 4800 -2320 {}
N 4800 -2320 5400 -2320 {}
N 4700 -1900 6000 -1900 {}
N 4800 -2280 4800 -2320 {}
N 4800 -2220 4800 -2200 {}
N 4800 -2200 4800 -2190 {}
N 4800 -2130 4800 -2060 {}
N 4760 -2160 4720 -2160 {}
N 4800 -2160 4860 -2160 {}
N 5400 -2240 5400 -2270 {}
N 5400 -2270 5400 -2320 {}
N 5360 -2240 5320 -2240 {}
N 5400 -2210 5400 -2180 {}
N 5400 -2180 5400 -2150 {}
N 5400 -2090 5400 -2060 {}
N 6000 -2000 6000 -2060 {}
N 6000 -1970 6000 -1940 {}
N 6000 -1940 6000 -1900 {}
N 5960 -1970 5920 -1970 {}
N 4800 -2060 5400 -2060 {}
N 5400 -2060 6000 -2060 {}
N 6000 -2060 7000 -2060 {}
N 4700 -1800 4800 -1800 {}
N 4800 -1800 5400 -1800 {}
N 4700 -1380 6000 -1380 {}
N 4800 -1760 4800 -1800 {}
N 4800 -1700 4800 -1680 {}
N 4800 -1680 4800 -1670 {}
N 4800 -1610 4800 -1540 {}
N 4760 -1640 4720 -1640 {}
N 4800 -1640 4860 -1640 {}
N 5400 -1720 5400 -1750 {}
N 5400 -1750 5400 -1800 {}
N 5360 -1720 5320 -1720 {}
N 5400 -1690 5400 -1660 {}
N 5400 -1660 5400 -1630 {}
N 5400 -1570 5400 -1540 {}
N 6000 -1480 6000 -1540 {}
N 6000 -1450 6000 -1420 {}
N 6000 -1420 6000 -1380 {}
N 5960 -1450 5920 -1450 {}
N 4800 -1540 5400 -1540 {}
N 5400 -1540 6000 -1540 {}
N 6000 -1540 7000 -1540 {}
N 4700 -1280 4800 -1280 {}
N 4700 -860 4800 -860 {}
N 4800 -860 6000 -860 {}
N 4800 -1200 4800 -1230 {}
N 4800 -1230 4800 -1280 {}
N 4760 -1200 4720 -1200 {}
N 4800 -1170 4800 -1140 {}
N 4800 -1140 4800 -1110 {}
N 4800 -1050 4800 -1020 {}
N 4800 -1020 4800 -980 {}
N 4800 -920 4800 -860 {}
N 6000 -960 6000 -1020 {}
N 6000 -930 6000 -900 {}
N 6000 -900 6000 -860 {}
N 5960 -930 5920 -930 {}
N 4800 -1020 6000 -1020 {}
N 6000 -1020 7000 -1020 {}
N 4700 -760 4800 -760 {}
N 4700 -340 4800 -340 {}
N 4800 -340 6000 -340 {}
N 4800 -680 4800 -710 {}
N 4800 -710 4800 -760 {}
N 4760 -680 4720 -680 {}
N 4800 -650 4800 -620 {}
N 4800 -620 4800 -590 {}
N 4800 -530 4800 -500 {}
N 4800 -500 4800 -460 {}
N 4800 -400 4800 -340 {}
N 6000 -440 6000 -500 {}
N 6000 -410 6000 -380 {}
N 6000 -380 6000 -340 {}
N 5960 -410 5920 -410 {}
N 4800 -500 6000 -500 {}
N 6000 -500 7000 -500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -600 0 0 {name=MP1
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1
w=5e-07
l=2.8e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 2180 0 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 2480 0 0 0 {name=Q2c
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 2780 0 0 0 {name=Q2d
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 3080 0 0 0 {name=Q2e
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 3380 0 0 0 {name=Q2f
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 3680 0 0 0 {name=Q2g
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 3980 0 0 0 {name=Q2h
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 4280 0 0 0 {name=Q2i
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 4580 0 0 0 {name=Q2j
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 4880 0 0 0 {name=Q2k
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 5180 0 0 0 {name=Q2l
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 5480 0 0 0 {name=Q2m
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 5780 0 0 0 {name=Q2n
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 6080 0 0 0 {name=Q2o
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/npn13G2.sym} 6380 0 0 0 {name=Q2p
model=npn13G2
spiceprefix=X
Nx=5}
C {sg13g2_pr/rppd.sym} 1400 110 0 0 {name=R2
w=2e-06
l=7.075e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1400 -30 0 0 {name=R9
w=5e-07
l=1.2e-04
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -500 0 0 {name=MP2
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1900 -600 0 0 {name=RD
w=2e-06
l=2.481e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -500 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -2160 0 0 {name=MP4
l=0.5u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4800 -2250 0 0 {name=RS1
w=6.5e-06
l=4.82e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -1640 0 0 {name=MP5
l=0.5u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4800 -1730 0 0 {name=RS2
w=6.5e-06
l=4.82e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 -2240 0 0 {name=MP6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5400 -2120 0 0 {name=R3
w=5e-07
l=9.948e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 -1720 0 0 {name=MP7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5400 -1600 0 0 {name=R4
w=5e-07
l=9.948e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -1200 0 0 {name=MP8
l=0.4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4800 -1080 0 0 {name=R5
w=1e-06
l=7.39e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 4800 -950 0 0 {name=R6
w=1e-06
l=4.326e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -680 0 0 {name=MP9
l=0.4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4800 -560 0 0 {name=R7
w=1e-06
l=7.39e-06
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 4800 -430 0 0 {name=R8
w=1e-06
l=4.326e-05
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -1970 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -1450 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -930 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 -410 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6780 -10 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -600 -520 0 0 {name=p1 lab=enh}
C {ipin.sym} -600 -600 0 0 {name=p2 lab=enhb}
C {iopin.sym} -600 -700 0 1 {name=p3 lab=vcc}
C {iopin.sym} -600 200 0 1 {name=p4 lab=gnd}
C {opin.sym} 7000 -2060 0 0 {name=p5 lab=vb1}
C {opin.sym} 7000 -1540 0 0 {name=p6 lab=vb2}
C {opin.sym} 7000 -1020 0 0 {name=p7 lab=vcas1}
C {opin.sym} 7000 -500 0 0 {name=p8 lab=vcas2}
C {lab_wire.sym} 0 -500 0 0 {name=l1 lab=core_top}
C {lab_pin.sym} 1960 0 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 2260 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 2560 0 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 2860 0 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 3160 0 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 3460 0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 3760 0 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 4060 0 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 4360 0 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 4660 0 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 4960 0 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 5260 0 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 5560 0 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 5860 0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 6160 0 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 6460 0 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 6720 -10 0 0 {name=l18 lab=enhb}
C {lab_wire.sym} 1700 -80 0 0 {name=l19 lab=ptat_base}
C {lab_wire.sym} 1700 60 0 0 {name=l20 lab=ptat_emitter}
C {lab_wire.sym} 1900 -550 0 0 {name=l21 lab=diode_source}
C {lab_pin.sym} 1960 -500 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} 2220 -500 0 0 {name=l23 lab=enh}
C {lab_wire.sym} 2100 -420 0 0 {name=l24 lab=mirror_gate}
C {lab_pin.sym} 4700 -2320 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 4700 -1900 0 0 {name=l26 lab=gnd}
C {lab_wire.sym} 4800 -2200 0 0 {name=l27 lab=output1_source}
C {lab_pin.sym} 4720 -2160 0 0 {name=l28 lab=mirror_gate}
C {lab_pin.sym} 4860 -2160 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 5320 -2240 0 0 {name=l30 lab=enhb}
C {lab_wire.sym} 5400 -2180 0 0 {name=l31 lab=reference1_top}
C {lab_pin.sym} 5920 -1970 0 0 {name=l32 lab=enhb}
C {lab_pin.sym} 4700 -1800 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 4700 -1380 0 0 {name=l34 lab=gnd}
C {lab_wire.sym} 4800 -1680 0 0 {name=l35 lab=output2_source}
C {lab_pin.sym} 4720 -1640 0 0 {name=l36 lab=mirror_gate}
C {lab_pin.sym} 4860 -1640 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 5320 -1720 0 0 {name=l38 lab=enhb}
C {lab_wire.sym} 5400 -1660 0 0 {name=l39 lab=reference2_top}
C {lab_pin.sym} 5920 -1450 0 0 {name=l40 lab=enhb}
C {lab_pin.sym} 4700 -1280 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 4700 -860 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 4720 -1200 0 0 {name=l43 lab=enhb}
C {lab_wire.sym} 4800 -1140 0 0 {name=l44 lab=divider1_top}
C {lab_pin.sym} 5920 -930 0 0 {name=l45 lab=enhb}
C {lab_pin.sym} 4700 -760 0 0 {name=l46 lab=vcc}
C {lab_pin.sym} 4700 -340 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 4720 -680 0 0 {name=l48 lab=enhb}
C {lab_wire.sym} 4800 -620 0 0 {name=l49 lab=divider2_top}
C {lab_pin.sym} 5920 -410 0 0 {name=l50 lab=enhb}
