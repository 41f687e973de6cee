* dual-band d-band lna, top cell
.include networks.spice

.subckt lna rfin rfout vcc vddl gnd en band
xsupply vcc gnd lna_supply
ximn rfin in1 gnd lna_imn
xcore in1 a in2 b w cb1 cb2 vcc vddl gnd en band lna_core
xismn a in2 w vcc gnd lna_ismn
xomn b rfout vcc gnd lna_omn

* cascode base bypasses, beside each common-base device
* lloop is the whole loop: base route to the cb port, the capacitor and its ground return
xcb1 cb1 nb1 mim_q w=7.25u l=7.25u ; 80 ff
lloop1 nb1 gnd 5.1p ; from the drawn route, see the datasheet
xcb2 cb2 nb2 mim_q w=7.25u l=7.25u ; 80 ff
lloop2 nb2 gnd 5.4p ; as lloop1, with the longer base strip of stage 2

.ends lna
