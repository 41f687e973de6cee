lna_core supply current with en and band high
.param vdd=2.5 vddl=1.2

* supplies through bond wire and pad
vvcc vcc_source 0 {vdd}
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 {vddl}
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* en rises at 20 ns with band already high, 100 ps edges, through 200 ohm
ven en_source 0 pwl(0 0 20n 0 20.1n {vddl})
ren en_source en 200
vband band_source 0 {vddl}
rband band_source band 200

* dc paths of the networks: collector stubs to vcc, the switch node to gnd
lstub_a vcc a 100p
lstub_b vcc b 100p
lstub_w w 0 100p

* rf ports to 50 ohm through dc blocks
cblock_in1 in1 port_in1 1p
rport_in1 port_in1 0 50
cblock_a a port_a 1p
rport_a port_a 0 50
cblock_in2 in2 port_in2 1p
rport_in2 port_in2 0 50
cblock_b b port_b 1p
rport_b port_b 0 50
cblock_w w port_w 1p
rport_w port_w 0 50

* cascode base bypasses
ccb1 cb1 0 1.35p
ccb2 cb2 0 1.35p

xdut in1 a in2 b w cb1 cb2 vcc vddl 0 en band lna_core

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vvcc) i(vvddl)

* an operating point alone can land on a false state, so the current is taken from a transient
tran 50p 300n 0 200p
let idd = -i(vvcc)
meas tran idd_settled avg idd from=250n to=300n
let idd_vcc_ma = idd_settled*1e3
print idd_vcc_ma
.endc
.end
