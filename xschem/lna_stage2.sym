v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 80 130 80 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=in dir=inout}
L 7 130 -50 150 -50 {}
T {in} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=out dir=inout}
L 7 130 -30 150 -30 {}
T {out} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vb dir=inout}
L 7 130 -10 150 -10 {}
T {vb} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vcas dir=inout}
L 7 130 10 150 10 {}
T {vcas} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=gnd dir=inout}
L 7 130 30 150 30 {}
T {gnd} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=mid dir=inout}
L 7 130 50 150 50 {}
T {mid} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=cb dir=inout}
L 7 130 70 150 70 {}
T {cb} 125 66 0 1 0.2 0.2 {}
