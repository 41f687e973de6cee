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
+ i(l.xdut.xismn.xl6.l1) i(l.xdut.xomn.xl8.l1)
+ i(vvcc_open) i(vvddl_open) xopen.xcore.vb1 xopen.xcore.vb2 xopen.xcore.vcas1 xopen.xcore.vcas2 xopen.xcore.drv xopen.xcore.enh

* every current is taken as the magnitude of each supply's own current, and a total as the sum of
* the two magnitudes, because a node left floating can discharge back out of the vddl pin and a
* signed sum would cancel it

* power-up with en low, low state. the supplies ramp from 0 to 5 ns, so the peak covers the ramp
* and what follows it, and the settled current is read 50 ns after the end of the ramp. the
* collector feeds also carry the charge of the output network during the ramp, so the stage
* peaks are taken from 1 ns after it. an operating point alone can land on a false state, so the
* standby current is taken from the same transient
tran 20p 100n 0 50p uic
let ivcc = abs(i(vvcc))
let ivddl = abs(i(vvddl))
let idd = ivcc+ivddl
let ic1 = -i(l.xdut.xismn.xl6.l1)
let ic2 = -i(l.xdut.xomn.xl8.l1)
meas tran peak_low max idd from=0 to=100n
meas tran peak_low_vcc max ivcc from=0 to=100n
meas tran peak_low_vddl max ivddl from=0 to=100n
meas tran ic1_peak_low max ic1 from=6n to=100n
meas tran ic2_peak_low max ic2 from=6n to=100n
meas tran settled_low find idd at=55n
meas tran settled_low_vcc find ivcc at=55n
meas tran settled_low_vddl find ivddl at=55n
meas tran idd_low avg idd from=50n to=100n
meas tran idd_low_vcc avg ivcc from=50n to=100n
meas tran idd_low_vddl avg ivddl from=50n to=100n
meas tran enh_powerup_low max v(xdut.xcore.enh) from=0 to=100n
meas tran drv_powerup_low max v(xdut.xcore.drv) from=0 to=100n
meas tran vb1_off_low find v(xdut.xcore.vb1) at=100n
meas tran vcas1_off_low find v(xdut.xcore.vcas1) at=100n
let idd_powerup_peak_low_ma = peak_low*1e3
let idd_powerup_peak_low_vcc_ma = peak_low_vcc*1e3
let idd_powerup_peak_low_vddl_ma = peak_low_vddl*1e3
let ic_stage1_powerup_peak_low_ma = ic1_peak_low*1e3
let ic_stage2_powerup_peak_low_ma = ic2_peak_low*1e3
let idd_powerup_low_ua = settled_low*1e6
let idd_powerup_low_vcc_ua = settled_low_vcc*1e6
let idd_powerup_low_vddl_ua = settled_low_vddl*1e6
let idd_off_low_ua = idd_low*1e6
let idd_off_low_vcc_ua = idd_low_vcc*1e6
let idd_off_low_vddl_ua = idd_low_vddl*1e6
print idd_powerup_peak_low_ma idd_powerup_peak_low_vcc_ma idd_powerup_peak_low_vddl_ma
print ic_stage1_powerup_peak_low_ma ic_stage2_powerup_peak_low_ma
print idd_powerup_low_ua idd_powerup_low_vcc_ua idd_powerup_low_vddl_ua
print idd_off_low_ua idd_off_low_vcc_ua idd_off_low_vddl_ua

* power-up with en low, high state
alterparam bandsel=1
reset
tran 20p 100n 0 50p uic
let ivcc = abs(i(vvcc))
let ivddl = abs(i(vvddl))
let idd = ivcc+ivddl
let ic1 = -i(l.xdut.xismn.xl6.l1)
let ic2 = -i(l.xdut.xomn.xl8.l1)
meas tran peak_high max idd from=0 to=100n
meas tran peak_high_vcc max ivcc from=0 to=100n
meas tran peak_high_vddl max ivddl from=0 to=100n
meas tran ic1_peak_high max ic1 from=6n to=100n
meas tran ic2_peak_high max ic2 from=6n to=100n
meas tran settled_high find idd at=55n
meas tran settled_high_vcc find ivcc at=55n
meas tran settled_high_vddl find ivddl at=55n
meas tran idd_high avg idd from=50n to=100n
meas tran idd_high_vcc avg ivcc from=50n to=100n
meas tran idd_high_vddl avg ivddl from=50n to=100n
meas tran enh_powerup_high max v(xdut.xcore.enh) from=0 to=100n
meas tran drv_powerup_high max v(xdut.xcore.drv) from=0 to=100n
meas tran vb2_off_high find v(xdut.xcore.vb2) at=100n
meas tran vcas2_off_high find v(xdut.xcore.vcas2) at=100n
meas tran drv_off_high find v(xdut.xcore.drv) at=100n
let idd_powerup_peak_high_ma = peak_high*1e3
let idd_powerup_peak_high_vcc_ma = peak_high_vcc*1e3
let idd_powerup_peak_high_vddl_ma = peak_high_vddl*1e3
let ic_stage1_powerup_peak_high_ma = ic1_peak_high*1e3
let ic_stage2_powerup_peak_high_ma = ic2_peak_high*1e3
let idd_powerup_high_ua = settled_high*1e6
let idd_powerup_high_vcc_ua = settled_high_vcc*1e6
let idd_powerup_high_vddl_ua = settled_high_vddl*1e6
let idd_off_high_ua = idd_high*1e6
let idd_off_high_vcc_ua = idd_high_vcc*1e6
let idd_off_high_vddl_ua = idd_high_vddl*1e6
print idd_powerup_peak_high_ma idd_powerup_peak_high_vcc_ma idd_powerup_peak_high_vddl_ma
print ic_stage1_powerup_peak_high_ma ic_stage2_powerup_peak_high_ma
print idd_powerup_high_ua idd_powerup_high_vcc_ua idd_powerup_high_vddl_ua
print idd_off_high_ua idd_off_high_vcc_ua idd_off_high_vddl_ua

* vddl lost after running, low state, and the open pins in the same run. the hbts turn off cold
* as vddl falls, and steps of 200 ps stalled there at fast_cold, so the step is held to 100 ps
alterparam bandsel=0
alterparam running=1
reset
tran 50p 1u 0 100p uic
let ivcc = abs(i(vvcc))
let ivddl = abs(i(vvddl))
let idd = ivcc+ivddl
meas tran idd_running_low avg idd from=90n to=100n
meas tran idd_running_low_vcc avg ivcc from=90n to=100n
meas tran idd_running_low_vddl avg ivddl from=90n to=100n
meas tran idd_vddl_low avg idd from=900n to=1u
meas tran idd_vddl_low_vcc avg ivcc from=900n to=1u
meas tran idd_vddl_low_vddl avg ivddl from=900n to=1u
let idd_running_low_ma = idd_running_low*1e3
let idd_running_low_vcc_ma = idd_running_low_vcc*1e3
let idd_running_low_vddl_ma = idd_running_low_vddl*1e3
let idd_vddl_off_low_ua = idd_vddl_low*1e6
let idd_vddl_off_low_vcc_ua = idd_vddl_low_vcc*1e6
let idd_vddl_off_low_vddl_ua = idd_vddl_low_vddl*1e6
print idd_running_low_ma idd_running_low_vcc_ma idd_running_low_vddl_ma
print idd_vddl_off_low_ua idd_vddl_off_low_vcc_ua idd_vddl_off_low_vddl_ua
meas tran enh_vddl_off_low find v(xdut.xcore.enh) at=1u
meas tran drv_vddl_off_low find v(xdut.xcore.drv) at=1u
meas tran vb1_vddl_off_low find v(xdut.xcore.vb1) at=1u
meas tran vb2_vddl_off_low find v(xdut.xcore.vb2) at=1u
meas tran vcas1_vddl_off_low find v(xdut.xcore.vcas1) at=1u
meas tran vcas2_vddl_off_low find v(xdut.xcore.vcas2) at=1u

let ivcc_open = abs(i(vvcc_open))
let ivddl_open = abs(i(vvddl_open))
let idd_open = ivcc_open+ivddl_open
meas tran idd_open avg idd_open from=900n to=1u
meas tran idd_open_vcc avg ivcc_open from=900n to=1u
meas tran idd_open_vddl avg ivddl_open from=900n to=1u
let idd_open_ua = idd_open*1e6
let idd_open_vcc_ua = idd_open_vcc*1e6
let idd_open_vddl_ua = idd_open_vddl*1e6
print idd_open_ua idd_open_vcc_ua idd_open_vddl_ua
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
tran 50p 1u 0 100p uic
let ivcc = abs(i(vvcc))
let ivddl = abs(i(vvddl))
let idd = ivcc+ivddl
meas tran idd_running_high avg idd from=90n to=100n
meas tran idd_running_high_vcc avg ivcc from=90n to=100n
meas tran idd_running_high_vddl avg ivddl from=90n to=100n
meas tran idd_vddl_high avg idd from=900n to=1u
meas tran idd_vddl_high_vcc avg ivcc from=900n to=1u
meas tran idd_vddl_high_vddl avg ivddl from=900n to=1u
let idd_running_high_ma = idd_running_high*1e3
let idd_running_high_vcc_ma = idd_running_high_vcc*1e3
let idd_running_high_vddl_ma = idd_running_high_vddl*1e3
let idd_vddl_off_high_ua = idd_vddl_high*1e6
let idd_vddl_off_high_vcc_ua = idd_vddl_high_vcc*1e6
let idd_vddl_off_high_vddl_ua = idd_vddl_high_vddl*1e6
print idd_running_high_ma idd_running_high_vcc_ma idd_running_high_vddl_ma
print idd_vddl_off_high_ua idd_vddl_off_high_vcc_ua idd_vddl_off_high_vddl_ua
meas tran enh_vddl_off_high find v(xdut.xcore.enh) at=1u
meas tran drv_vddl_off_high find v(xdut.xcore.drv) at=1u
meas tran vb1_vddl_off_high find v(xdut.xcore.vb1) at=1u
meas tran vb2_vddl_off_high find v(xdut.xcore.vb2) at=1u
meas tran vcas1_vddl_off_high find v(xdut.xcore.vcas1) at=1u
meas tran vcas2_vddl_off_high find v(xdut.xcore.vcas2) at=1u
.endc
.end
