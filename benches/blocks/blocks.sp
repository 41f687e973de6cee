lna blocks, stage two-ports and switch impedance, both band states
.include @HEADER@
.include @NETLIST@
.include @NETWORKS@

.param bandsel=0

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

@FIXTURE@

* ports behind ideal dc blocks
@PORTS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* collector currents at the operating point, for the self-heating bench
op
let point = 0
setscale point
wrdata blocks_op.txt @FEEDS@

sp @SWEEP@
wrdata blocks_low.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5

alterparam bandsel=1
reset
sp @SWEEP@
wrdata blocks_high.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5
.endc
.end
