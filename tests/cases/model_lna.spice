* small amplifier for the model tests
.include model_networks.spice

.subckt lna rfin rfout vcc vddl gnd en band
xsupply vcc gnd lna_supply
ximn rfin in1 gnd lna_imn
xstage1 in1 a vb1 vcas1 gnd lna_stage1
xismn a in2 w vcc gnd lna_ismn
xswitch w drv gnd lna_switch
xstage2 in2 b vb2 vcas2 gnd lna_stage2
xomn b rfout vcc gnd lna_omn
xdriver band en vddl vcc gnd drv enh enhb lna_driver
xbias enh enhb vcc gnd vb1 vb2 vcas1 vcas2 lna_bias
cwire_in1 in1 gnd 3f
cwire_w w gnd 2f
cwire_vb1 vb1 gnd 5f
.ends lna
