* matching networks and supply decoupling of the dual-band lna
.include passives.spice

.subckt lna_imn rfin base gnd
xcin rfin n1 mim_q w=21.11u l=21.11u ; 672 ff, dc block and series match
xl1 n1 base gnd line l=18p ; series line to the stage 1 base
xl2 base n2 ind_q l=46p ; shunt stub, tunes out the base capacitance
xcg n2 gnd mim_q w=8.43u l=8.43u ; 108 ff, rf ground of the stub, keeps the base bias
.ends lna_imn

.subckt lna_ismn a in2 w vcc gnd
xl6 a vstub ind_q l=398p ; collector stub, resonates node a at 125 ghz
xcstub vstub gnd mim_q w=25u l=25u ; 0.94 pf, own rf ground of the stub
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0 ; 10 ohm, damps the stub against the shared vcc
xcis a n1 mim_q w=6.95u l=6.95u ; 74 ff, coupling to stage 2
xl5 n1 in2 gnd line l=91p ; series line to the stage 2 base
xcsb a n2 mim_q w=13.57u l=13.57u ; 278 ff, keeps the switch at dc ground
xlsw n2 w ind_q l=117p ; switched shunt, moves the resonance to 140 ghz
xl11 w gnd ind_q l=61p ; dc return of w, sets the off-state branch reactance
.ends lna_ismn

.subckt lna_omn b rfout vcc gnd
xl8 b vstub ind_q l=39p ; collector stub of stage 2
xcstub vstub gnd mim_q w=25u l=25u ; 0.94 pf, own rf ground of the stub
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0 ; 10 ohm, damps the stub against the shared vcc
xl7 b n1 gnd line l=108p ; series line, sets the load reflection for equal gain
xcout n1 rfout mim_q w=23.03u l=23.03u ; 799 ff, dc block
.ends lna_omn

* the damping branch is about sqrt(l/c) of the 1 nh bond wire against the decoupling
.subckt lna_supply vcc gnd
xcdec vcc gnd mim_q w=36u l=36u ; 1.95 pf decoupling
xrdamp vcc nd gnd rppd w=10e-6 l=0.6e-6 m=1 b=0 ; 22 ohm damping
xcdamp nd gnd mim_q w=60u l=60u ; 5.4 pf, blocks dc in the damping branch
.ends lna_supply
