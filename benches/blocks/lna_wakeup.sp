lna wake-up after the enable edge, both band states
.include @NETLIST@
.include @LNA@

.param vdd=2.5 vddl=1.2 bandsel=0

* the corner's supplies come after the nominal ones above and take their place
.include @HEADER@

* supplies through bond wire and pad, ramped up from zero
* the operating point with EN low does not always converge (the stage devices' self-heating
* at zero current), so the run starts from zero with uic and the supplies settle before EN rises
vvcc vcc_source 0 pwl(0 0 5n {vdd})
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 pwl(0 0 5n {vddl})
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* en rises at 50 ns, 100 ps edge, through 200 ohm
ven en_source 0 pwl(0 0 50n 0 50.1n {vddl})
ren en_source en 200
vband band_source 0 pwl(0 0 5n {vddl*bandsel})
rband band_source band 200

rport1 rfin 0 50
rport2 rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save vcc vddl i(vvcc) i(vvddl) i(l.xdut.xismn.xl6.l1) i(l.xdut.xomn.xl8.l1)
+ xdut.a xdut.b xdut.w xdut.xcore.vb1 xdut.xcore.vb2 xdut.xcore.mid1 xdut.xcore.mid2

tran 50p 400n 0 200p uic
let ic1 = -i(l.xdut.xismn.xl6.l1)
let ic2 = -i(l.xdut.xomn.xl8.l1)
let power = -(v(vcc)*i(vvcc) + v(vddl)*i(vvddl))
wrdata wake_low.txt ic1 ic2 power
meas tran vce_stage1_ce_low find v(xdut.xcore.mid1) at=399n
let vce_cb1 = v(xdut.a)-v(xdut.xcore.mid1)
meas tran vce_stage1_cb_low find vce_cb1 at=399n
meas tran vce_stage1_ref_low find v(xdut.xcore.vb1) at=399n
meas tran vce_stage2_ce_low find v(xdut.xcore.mid2) at=399n
let vce_cb2 = v(xdut.b)-v(xdut.xcore.mid2)
meas tran vce_stage2_cb_low find vce_cb2 at=399n
meas tran vce_stage2_ref_low find v(xdut.xcore.vb2) at=399n
let vce_sw = -v(xdut.w)
meas tran vce_switch_low find vce_sw at=399n

alterparam bandsel=1
reset
tran 50p 400n 0 200p uic
let ic1 = -i(l.xdut.xismn.xl6.l1)
let ic2 = -i(l.xdut.xomn.xl8.l1)
let power = -(v(vcc)*i(vvcc) + v(vddl)*i(vvddl))
wrdata wake_high.txt ic1 ic2 power
meas tran vce_stage1_ce_high find v(xdut.xcore.mid1) at=399n
let vce_cb1 = v(xdut.a)-v(xdut.xcore.mid1)
meas tran vce_stage1_cb_high find vce_cb1 at=399n
meas tran vce_stage1_ref_high find v(xdut.xcore.vb1) at=399n
meas tran vce_stage2_ce_high find v(xdut.xcore.mid2) at=399n
let vce_cb2 = v(xdut.b)-v(xdut.xcore.mid2)
meas tran vce_stage2_cb_high find vce_cb2 at=399n
meas tran vce_stage2_ref_high find v(xdut.xcore.vb2) at=399n
let vce_sw = -v(xdut.w)
meas tran vce_switch_high find vce_sw at=399n
.endc
.end
