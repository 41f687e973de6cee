lna input 1 db compression, a stepped tone at the centre of one band state
.param vdd=2.5 vddl=1.2 bandsel=0 ftone=125e9 ramp=1n hold=6n start=-25
.include ../netlist/lna.spice

* levels in dbm, each ramped in over ramp and held for hold: a small-signal level, then four
* levels 3 dB apart from start
.param a0={sqrt(8*50*1e-3*pwr(10, -40/10))} a1={sqrt(8*50*1e-3*pwr(10, start/10))}
.param a2={sqrt(8*50*1e-3*pwr(10, (start+3)/10))} a3={sqrt(8*50*1e-3*pwr(10, (start+6)/10))}
.param a4={sqrt(8*50*1e-3*pwr(10, (start+9)/10))}
.param first={ramp+2n} step={ramp+hold} tstop={first+4*step}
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

* open-circuit tone of a 50 ohm source, its amplitude stepped up level by level
benvelope envelope 0 v=pwl(time, 0, 0, {ramp}, {a0}, {first}, {a0},
+ {first+ramp}, {a1}, {first+step}, {a1}, {first+step+ramp}, {a2}, {first+2*step}, {a2},
+ {first+2*step+ramp}, {a3}, {first+3*step}, {a3}, {first+3*step+ramp}, {a4}, {first+4*step}, {a4})
bsource source 0 v=v(envelope)*sin(2*pi*ftone*time)
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 en band lna

* run clock, 1 V at the end of the last level
vclock clock 0 pwl(0 0 {tstop} 1 {2*tstop} 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4
save source rfout clock xdut.a xdut.b xdut.w xdut.xcore.mid1 xdut.xcore.mid2

* The bias of stage 2's base moves under drive with a time constant of about 2.5 ns at tt,
* so each level is held 6 ns and read over its last periods. The run stops at its first
* point past the clock's 1 V instead of at tstop: the last step onto tstop can be a few fs
* long, and at fast_cold the switch device does not converge on a step that short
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
  wrdata p1db_high.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
else
  wrdata p1db_low.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
end
.endc
.end
