lna noise figure from .noise, both band states
.include ../netlist/lna.spice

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

* source and load resistors carry no noise of their own
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both states from 110 to 160 ghz in 1 ghz steps, which hold the band centres
noise v(rfout) vsource lin 51 110e9 160e9
setplot noise1
wrdata noise_low.txt inoise_spectrum
destroy all

alterparam bandsel=1
reset
noise v(rfout) vsource lin 51 110e9 160e9
setplot noise1
wrdata noise_high.txt inoise_spectrum
.endc
.end
