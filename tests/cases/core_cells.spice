* lna_core with its stage cells, as the schematic netlist writes it
.subckt lna_core in1 a in2 b w cb1 cb2 vcc vddl gnd en band
x1 in1 a vb1 vcas1 gnd mid1 base1 lna_stage1
x2 in2 b vb2 vcas2 gnd mid2 base2 lna_stage2
CW1 vb1 gnd 5f m=1
.ends

.subckt lna_stage1 in out vb vcas gnd mid cb
XQ1 mid in gnd gnd npn13G2 Nx=3
XQ2 out cb mid gnd npn13G2 Nx=3
XQR vb bref gnd gnd npn13G2 Nx=1
XRB vb in gnd rppd w=0.5e-6 l=21.07e-6 m=1 b=0
.ends

.subckt lna_stage2 in out vb vcas gnd mid cb
XQ1 mid in gnd gnd npn13G2 Nx=5
XQ2 out cb mid gnd npn13G2 Nx=5
XQR vb bref gnd gnd npn13G2 Nx=1
XRB vb in gnd rppd w=0.5e-6 l=16.8e-6 m=1 b=0
.ends
