lna blocks, switch impedance and noise at its rf node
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

@PORTS@

* test current into the switch node
iprobe 0 @NODE@ dc 0 ac 1

.control
* an s-parameter run goes first in each state: its operating point converges at slow_hot in the
* high state, where the noise analysis's own does not, and the noise run starts from it
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 2 @LOW@ @HIGH@
noise v(@NODE@) iprobe lin 2 @LOW@ @HIGH@
setplot noise1
wrdata switch_noise_low.txt onoise_spectrum
destroy all

alterparam bandsel=1
reset
sp lin 2 @LOW@ @HIGH@
noise v(@NODE@) iprobe lin 2 @LOW@ @HIGH@
setplot noise1
wrdata switch_noise_high.txt onoise_spectrum
.endc
.end
