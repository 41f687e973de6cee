lna supply current with en low, after vddl is lost, and with en and band open
.include ../netlist/lna.spice

.param vdd=2.5 vddl=1.2 bandsel=0 running=0

* supplies through bond wire and pad, ramped up from zero
* the operating point with every hbt off does not always converge (self-heating at zero current),
* so each run starts from zero with uic
vvcc vcc_source 0 pwl(0 0 5n {vdd})
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 pwl(0 0 5n {vddl} 100n {vddl} 100.1n {vddl*(1-running)})
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* control pins through 200 ohm. with running set, en rises at 10 ns, and
* vddl, en and band fall together at 100 ns
ven en_source 0 pwl(0 0 10n 0 10.1n {vddl*running} 100n {vddl*running} 100.1n 0)
ren en_source en 200
vband band_source 0 pwl(0 0 5n {vddl*bandsel} 100n {vddl*bandsel} 100.1n {vddl*bandsel*(1-running)})
rband band_source band 200

rport1 rfin 0 50
rport2 rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

* second amplifier with en and band open and a pin load only. vddl ramps up
* after vcc, because a start from zero vcc stalls the cold hbts
vvcc_open vcc_open_source 0 pwl(0 0 5n {vdd})
lvcc_open vcc_open_source vcc_open_bond 1n
rvcc_open vcc_open_bond vcc_open 0.3
vvddl_open vddl_open_source 0 pwl(0 0 50n {vddl})
lvddl_open vddl_open_source vddl_open_bond 1n
rvddl_open vddl_open_bond vddl_open 0.3
cen_open en_open 0 50f
cband_open band_open 0 50f
rport1_open rfin_open 0 50
rport2_open rfout_open 0 50

xopen rfin_open rfout_open vcc_open vddl_open 0 en_open band_open lna

* the open pins have no dc path while vddl is at 0
.ic v(en_open)=0 v(band_open)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vvcc) i(vvddl) en_open band_open xdut.xcore.vb1 xdut.xcore.vb2 xdut.xcore.vcas1 xdut.xcore.vcas2 xdut.xcore.drv xdut.xcore.enh
+ i(vvcc_open) i(vvddl_open) xopen.xcore.vb1 xopen.xcore.vb2 xopen.xcore.vcas1 xopen.xcore.vcas2 xopen.xcore.drv xopen.xcore.enh

* an operating point alone can land on a false state, so the current is taken from a transient
tran 100p 100n 0 500p uic
let idd = -i(vvcc)-i(vvddl)
meas tran idd_low avg idd from=50n to=100n
meas tran vb1_off_low find v(xdut.xcore.vb1) at=100n
meas tran vcas1_off_low find v(xdut.xcore.vcas1) at=100n
let idd_off_low_ua = idd_low*1e6
print idd_off_low_ua

alterparam bandsel=1
reset
tran 100p 100n 0 500p uic
let idd = -i(vvcc)-i(vvddl)
meas tran idd_high avg idd from=50n to=100n
meas tran vb2_off_high find v(xdut.xcore.vb2) at=100n
meas tran vcas2_off_high find v(xdut.xcore.vcas2) at=100n
meas tran drv_off_high find v(xdut.xcore.drv) at=100n
let idd_off_high_ua = idd_high*1e6
print idd_off_high_ua

* vddl lost after running, low state, and the open pins in the same run.
* the supply currents are added as magnitudes, because a node left floating
* by vddl discharges back out of the vddl pin and a signed sum would cancel it
alterparam bandsel=0
alterparam running=1
reset
tran 100p 1u 0 200p uic
let idd = abs(i(vvcc))+abs(i(vvddl))
meas tran idd_running_low avg idd from=90n to=100n
meas tran idd_vddl_low avg idd from=900n to=1u
let idd_running_low_ma = idd_running_low*1e3
let idd_vddl_off_low_ua = idd_vddl_low*1e6
print idd_running_low_ma idd_vddl_off_low_ua
meas tran enh_vddl_off_low find v(xdut.xcore.enh) at=1u
meas tran drv_vddl_off_low find v(xdut.xcore.drv) at=1u
meas tran vb1_vddl_off_low find v(xdut.xcore.vb1) at=1u
meas tran vb2_vddl_off_low find v(xdut.xcore.vb2) at=1u
meas tran vcas1_vddl_off_low find v(xdut.xcore.vcas1) at=1u
meas tran vcas2_vddl_off_low find v(xdut.xcore.vcas2) at=1u

let idd_open = abs(i(vvcc_open))+abs(i(vvddl_open))
meas tran idd_open avg idd_open from=900n to=1u
let idd_open_ua = idd_open*1e6
print idd_open_ua
meas tran enh_open find v(xopen.xcore.enh) at=1u
meas tran drv_open find v(xopen.xcore.drv) at=1u
meas tran vb1_open find v(xopen.xcore.vb1) at=1u
meas tran vb2_open find v(xopen.xcore.vb2) at=1u
meas tran vcas1_open find v(xopen.xcore.vcas1) at=1u
meas tran vcas2_open find v(xopen.xcore.vcas2) at=1u
meas tran en_open_peak max v(en_open)
meas tran band_open_peak max v(band_open)
meas tran en_open_final find v(en_open) at=1u
meas tran band_open_final find v(band_open) at=1u

* vddl lost after running, high state
alterparam bandsel=1
reset
tran 100p 1u 0 200p uic
let idd = abs(i(vvcc))+abs(i(vvddl))
meas tran idd_running_high avg idd from=90n to=100n
meas tran idd_vddl_high avg idd from=900n to=1u
let idd_running_high_ma = idd_running_high*1e3
let idd_vddl_off_high_ua = idd_vddl_high*1e6
print idd_running_high_ma idd_vddl_off_high_ua
meas tran enh_vddl_off_high find v(xdut.xcore.enh) at=1u
meas tran drv_vddl_off_high find v(xdut.xcore.drv) at=1u
meas tran vb1_vddl_off_high find v(xdut.xcore.vb1) at=1u
meas tran vb2_vddl_off_high find v(xdut.xcore.vb2) at=1u
meas tran vcas1_vddl_off_high find v(xdut.xcore.vcas1) at=1u
meas tran vcas2_vddl_off_high find v(xdut.xcore.vcas2) at=1u
.endc
.end
