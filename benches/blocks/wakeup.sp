lna blocks, bias step response to the enable edge
.include @HEADER@
.include @NETLIST@
.include @NETWORKS@

* supplies through bond wire and pad, ramped from zero
* the operating point with EN low does not always converge, so the run starts
* from zero with uic and the supplies settle before the enable edge
vvcc vcc_source 0 pwl(0 0 @RAMP@ {vdd})
lvcc vcc_source vcc_bond 1n
rvcc vcc_bond vcc 0.3
vvddl vddl_source 0 pwl(0 0 @RAMP@ {vddl})
lvddl vddl_source vddl_bond 1n
rvddl vddl_bond vddl 0.3

* control pins through 200 ohm, low band state
ven en_source 0 pwl(0 0 @EDGE@ 0 @RISEN@ {vddl})
ren en_source en 200
vband band_source 0 0
rband band_source band 200

@FIXTURE@

@PORTS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save @PROBES@
tran 50p @STOP@ 0 200p uic
wrdata wakeup.txt @PROBES@
.endc
.end
