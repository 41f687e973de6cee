lna hbt base voltages with en low, both band states
.include ../../netlist/lna.spice

.param vdd=2.5 vddl=1.2 bandsel=0

* supplies through bond wire and pad, ramped up from zero, and every run started from zero
* with uic, because the operating point with every hbt off does not always converge
vvcc vcc_source 0 pwl(0 0 5n {vdd})
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 pwl(0 0 5n {vddl})
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* en held low, band through 200 ohm
ven en_source 0 0
ren en_source en 200
vband band_source 0 pwl(0 0 5n {vddl*bandsel})
rband band_source band 200

rport1 rfin 0 50
rport2 rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
option method=gear reltol=1e-4
save xdut.in1 xdut.xcore.base1 xdut.xcore.x1_bref xdut.in2 xdut.xcore.base2 xdut.xcore.x2_bref
+ xdut.xcore.x3_base xdut.xcore.x5_ptat_base

* every npn13G2 base net of the core, low state first
foreach state low high
  tran 100p 200n 0 500p uic
  let q1_stage1 = abs(v(xdut.in1))
  let q2_stage1 = abs(v(xdut.xcore.base1))
  let reference_stage1 = abs(v(xdut.xcore.x1_bref))
  let q1_stage2 = abs(v(xdut.in2))
  let q2_stage2 = abs(v(xdut.xcore.base2))
  let reference_stage2 = abs(v(xdut.xcore.x2_bref))
  let switch = abs(v(xdut.xcore.x3_base))
  let ptat = abs(v(xdut.xcore.x5_ptat_base))
  let largest = 0
  foreach base q1_stage1 q2_stage1 reference_stage1 q1_stage2 q2_stage2 reference_stage2 switch ptat
    meas tran base_{$state}_{$base} max $base from=150n to=200n
    let value = base_{$state}_{$base}
    if value > largest
      let largest = value
    end
  end
  let base_off_{$state}_v = largest
  print base_off_{$state}_v
  alterparam bandsel=1
  reset
end
.endc
.end
