lna collector voltages at the absolute maximum rf input, one tone at the centre of one band state
.param vdd=2.5 vddl=1.2 bandsel=0 ftone=125e9 ramp=1n hold=12n rated=-31
.include ../netlist/lna.spice

.param amplitude={sqrt(8*50*1e-3*pwr(10, rated/10))} tstop={ramp+hold}
.csparam bandsel={bandsel}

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

* open-circuit tone of a 50 ohm source, ramped in and held at the rated input
benvelope envelope 0 v=pwl(time, 0, 0, {ramp}, {amplitude}, {tstop}, {amplitude})
bsource source 0 v=v(envelope)*sin(2*pi*ftone*time)
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

* run clock, 1 V at the end of the hold
vclock clock 0 pwl(0 0 {tstop} 1 {2*tstop} 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4
save source rfout clock xdut.a xdut.b xdut.w xdut.xcore.mid1 xdut.xcore.mid2

* stage 2's base settles under drive with a time constant of about 4 ns at fast_cold, so the
* level is held 12 ns. The run stops at its first point past the clock's 1 V, as in the
* compression testbench
stop when v(clock) > 1
tran 2p 1u 0 0.5p
let vsrc = v(source)
let vout = v(rfout)
let vce_ce1 = v(xdut.xcore.mid1)
let vce_cb1 = v(xdut.a) - v(xdut.xcore.mid1)
let vce_ce2 = v(xdut.xcore.mid2)
let vce_cb2 = v(xdut.b) - v(xdut.xcore.mid2)
let vce_switch = -v(xdut.w)
if bandsel > 0.5
  wrdata overload_high.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
else
  wrdata overload_low.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
end
.endc
.end
