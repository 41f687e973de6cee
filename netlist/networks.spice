* matching networks and supply decoupling of the dual-band lna
.include passives.spice

.subckt lna_imn rfin base gnd
* dc path of rfin: lifts mu-prime near 1 ghz and discharges the input, about 1.7 kohm in band
xrdc rfin n3 gnd rppd w=0.5e-6 l=3e-6 m=1 b=0 ; 1.68 kohm
xldc n3 gnd ind_q l=1n
xcin rfin n1 mim_q w=10.6u l=10.6u ; 170 ff, dc block and series match
xl1 n1 base gnd line l=56p ; series line to the stage 1 base
xl2 base n2 ind_q l=107p ; shunt stub, tunes out the base capacitance
xcg n2 gnd mim_q w=14.35u l=14.35u ; 311 ff, rf ground of the stub, keeps the base bias
.ends lna_imn

.subckt lna_ismn a in2 w vcc gnd
xl6 a vstub ind_q l=717p ; collector stub, resonates node a at 125 ghz
xcstub vstub gnd mim_q w=25u l=25u ; 942 ff, own rf ground of the stub
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0 ; 10 ohm, damps the stub against the shared vcc
xcis a n1 mim_q w=12u l=12u ; 218 ff, coupling to stage 2
xl5 n1 in2 gnd line l=103.5p ; series line to the stage 2 base
* a shunt stub at the stage 2 base takes over part of the series line's match, with less loss
xl9 in2 n3 ind_q l=171.5p
xc9 n3 gnd mim_q w=18.2u l=18.2u ; 500 ff, rf ground of the stub, keeps the base bias
xcsb a n2 mim_q w=10.9u l=10.9u ; 180 ff, keeps the switch at dc ground
xlsw n2 w ind_q l=168.5p ; switched shunt, moves the resonance to 140 ghz
xl11 w gnd ind_q l=66p ; dc return of w, sets the off-state branch reactance
.ends lna_ismn

.subckt lna_omn b rfout vcc gnd
xl8 b vstub ind_q l=57.5p ; collector stub of stage 2
xcstub vstub gnd mim_q w=25u l=25u ; 942 ff, own rf ground of the stub
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0 ; 10 ohm, damps the stub against the shared vcc
xl7 b n1 gnd line l=103p ; series line, sets the load reflection for equal gain
xcout n1 rfout mim_q w=21.3u l=21.3u ; 684 ff, dc block
.ends lna_omn

* the damping branch is about sqrt(l/c) of the 1 nh bond wire against the decoupling
.subckt lna_supply vcc gnd
xcdec vcc gnd mim_q w=36u l=36u ; 1.95 pf decoupling
xrdamp vcc nd gnd rppd w=10e-6 l=0.6e-6 m=1 b=0 ; 22 ohm damping
xcdamp nd gnd mim_q w=60u l=60u ; 5.41 pf, blocks dc in the damping branch
.ends lna_supply
