* matching networks, supply decoupling
.include passives.spice

* input network, rfin to the stage 1 base
.subckt lna_imn rfin base gnd
xcin rfin n1 mim_q w=19.84u l=19.84u
xl1 n1 base gnd line l=35p
xl2 base n2 ind_q l=39p
xcg n2 gnd mim_q w=9.98u l=9.98u
.ends lna_imn

* interstage with the switched shunt branch
.subckt lna_ismn a in2 w vcc gnd
xl6 a vstub ind_q l=123p
xcstub vstub gnd mim_q w=25u l=25u
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
xcis a n1 mim_q w=14.72u l=14.72u
xl5 n1 in2 gnd line l=89p
xcsb a n2 mim_q w=10.32u l=10.32u
xlsw n2 w ind_q l=269p
xl11 w gnd ind_q l=184p
.ends lna_ismn

* output network, stage 2 collector to rfout
.subckt lna_omn b rfout vcc gnd
xl8 b vstub ind_q l=267p
xcstub vstub gnd mim_q w=25u l=25u
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
xl7 b n1 gnd line l=36p
xcout n1 rfout mim_q w=19.83u l=19.83u
.ends lna_omn

* vcc decoupling, damped against the bond wire
.subckt lna_supply vcc gnd
xcdec vcc gnd mim_q w=36u l=36u
xrdamp vcc nd gnd rppd w=10e-6 l=0.6e-6 m=1 b=0
xcdamp nd gnd mim_q w=60u l=60u
.ends lna_supply
