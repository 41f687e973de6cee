lna cascode base bypass loop sweep, both band states
.include ../../netlist/lna.spice

.param vdd=2.5 vddl=1.2 bandsel=0

* supplies through bond wire and pad
vvcc vcc_source 0 {vdd}
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 {vddl}
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* control pins through 200 ohm
ven en_source 0 {vddl}
ren en_source en 200
vband band_source 0 {vddl*bandsel}
rband band_source band 200

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both loop inductances together, in ph
foreach state low high
  foreach step 0 5 10 15 20 25 30
    let inductance = $step * 1e-12
    alter @l.xdut.lloop1[inductance] = $&inductance
    alter @l.xdut.lloop2[inductance] = $&inductance
    sp dec 50 1e9 20e9
    wrdata loop{$step}ph_{$state}_dec.txt s_1_1 s_2_1 s_1_2 s_2_2
    sp lin 401 20e9 220e9
    wrdata loop{$step}ph_{$state}_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
  alterparam bandsel=1
  reset
end
.endc
.end
