* dual-band d-band lna, top cell
.include networks.spice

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

* estimated wire loads until the leaves are drawn
cwire_in1 in1 gnd 3f
cwire_a a gnd 3f
cwire_in2 in2 gnd 3f
cwire_b b gnd 3f
cwire_w w gnd 3f
cwire_vb1 vb1 gnd 5f
cwire_vb2 vb2 gnd 5f
cwire_vcas1 vcas1 gnd 5f
cwire_vcas2 vcas2 gnd 5f
cwire_drv drv gnd 5f
cwire_enh enh gnd 5f
cwire_enhb enhb gnd 5f
.ends lna
