* small amplifier for the model tests
.include model_networks.spice

.subckt lna rfin rfout vcc vddl gnd en band
xsupply vcc gnd lna_supply
ximn rfin in1 gnd lna_imn
xcore in1 a in2 b w cb1 cb2 vcc vddl gnd en band lna_core
xismn a in2 w vcc gnd lna_ismn
xomn b rfout vcc gnd lna_omn
xcb1 cb1 nb1 mim_q w=30u l=30u
lloop1 nb1 gnd 12p
cwire_in1 in1 gnd 3f
cwire_w w gnd 2f
cwire_cb1 cb1 gnd 5f
.ends lna
