* networks for the model tests
.include model_passives.spice

.subckt lna_imn rfin base gnd
xrdc rfin n3 gnd rppd w=0.5e-6 l=3e-6 m=1 b=0
xldc n3 gnd ind_q l=1n
xcin rfin n1 mim_q w=20u l=10u
xl1 n1 base gnd line l=40p
xl2 base n2 ind_q l=50p
xcg n2 gnd mim_q w=10u l=10u
.ends lna_imn

.subckt lna_ismn a in2 w vcc gnd
xl6 a vstub ind_q l=120p
xcstub vstub gnd mim_q w=25u l=25u
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
xcis a n1 mim_q w=15u l=15u
xl5 n1 in2 gnd line l=90p
xl9 in2 n3 ind_q l=60p
xc9 n3 gnd mim_q w=15u l=15u
xcsb a n2 mim_q w=10u l=10u
xlsw n2 w ind_q l=270p
xl11 w gnd ind_q l=180p
.ends lna_ismn

.subckt lna_omn b rfout vcc gnd
xl8 b vstub ind_q l=260p
xcstub vstub gnd mim_q w=25u l=25u
xrstub vstub vcc gnd rppd w=20e-6 l=0.5e-6 m=1 b=0
xl7 b n1 gnd line
+ l=30p
xcout n1 rfout mim_q w=20u l=20u
.ends lna_omn

.subckt lna_supply vcc gnd
xcdec vcc gnd mim_q w=36u l=36u
xrdamp vcc nd gnd rppd w=10e-6 l=0.6e-6 m=1 b=0
xcdamp nd gnd mim_q w=60u l=60u
.ends lna_supply
