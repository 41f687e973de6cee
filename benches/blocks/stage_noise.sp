lna blocks, stage noise against source impedance
.include @HEADER@
.include @NETLIST@
.include @NETWORKS@


* supplies through bond wire and pad
vvcc vcc_source 0 {vdd}
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 {vddl}
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* control pins through 200 ohm, low band state
ven en_source 0 {vddl}
ren en_source en 200
vband band_source 0 0
rband band_source band 200

@FIXTURE@

* noiseless sources and loads, the series l and c are set by alter
@PORTS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

@STEPS@
.endc
.end
