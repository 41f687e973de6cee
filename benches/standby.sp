lna supply current with en low, both band states
.include ../netlist/lna.spice

.param vdd=2.5 vddl=1.2 bandsel=0

* supplies through bond wire and pad
vvcc vcc_source 0 {vdd}
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 {vddl}
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* en held low, band set per state
ven en_source 0 0
ren en_source en 200
vband band_source 0 {vddl*bandsel}
rband band_source band 200

rport1 rfin 0 50
rport2 rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vvcc) i(vvddl) xdut.xcore.vb1 xdut.xcore.vb2 xdut.xcore.vcas1 xdut.xcore.vcas2 xdut.xcore.drv

* an operating point alone can land on a false state, so the current is taken from a transient
tran 100p 100n 0 500p
let idd = -i(vvcc)-i(vvddl)
meas tran idd_low avg idd from=50n to=100n
meas tran vb1_off_low find v(xdut.xcore.vb1) at=100n
meas tran vcas1_off_low find v(xdut.xcore.vcas1) at=100n
let idd_off_low_ua = idd_low*1e6
print idd_off_low_ua

alterparam bandsel=1
reset
tran 100p 100n 0 500p
let idd = -i(vvcc)-i(vvddl)
meas tran idd_high avg idd from=50n to=100n
meas tran vb2_off_high find v(xdut.xcore.vb2) at=100n
meas tran vcas2_off_high find v(xdut.xcore.vcas2) at=100n
meas tran drv_off_high find v(xdut.xcore.drv) at=100n
let idd_off_high_ua = idd_high*1e6
print idd_off_high_ua
.endc
.end
