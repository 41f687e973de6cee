* lna_core flat, as the extraction writes it
.subckt lna_core in1 a in2 b w cb1 cb2 vcc vddl gnd en band
X0 mid1 in1 gnd gnd npn13g2 nx=3
X1 a base1 mid1 gnd npn13g2 nx=3
X2 vb1 bref1 gnd gnd npn13g2 nx=1
X3 vb1 in1 gnd rppd l=21u w=0.5u b=0
X4 mid2 in2 gnd gnd npn13g2 nx=5
X5 b base2 mid2 gnd npn13g2 nx=5
X6 gnd base3 w gnd npn13g2 nx=10
Cw0 a in1 1.9e-16
Cw1 in2 gnd 2.4e-16
.ends
