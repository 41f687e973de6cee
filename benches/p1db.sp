lna input 1 db compression, one tone at each band centre
.include ../netlist/lna.spice

.param vdd=2.5 vddl=1.2 bandsel=0 ftone=125e9 pin=-40
.param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}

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

* available power pin (dbm) from a 50 ohm source
vsource source 0 dc 0 sin(0 {amplitude} {ftone})
rsource source rfin 50
rload rfout 0 50

* run clock, 1 V per ns
vclock clock 0 pwl(0 0 1n 1)

xdut rfin rfout vcc vddl 0 en band lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save source rfout clock xdut.a xdut.b xdut.xcore.mid1 xdut.xcore.mid2

* Each run is stopped at its first point past 600 ps and never reaches its tstop. The last step onto
* tstop can be a few fs long, and at fast_cold the switch device does not converge on a step that short.
* A stop on a node voltage adds no breakpoint. reset clears the stop, so it is set again for every run.

foreach level -40 -30 -25 -20 -17 -14 -11 -8 -5 -2
  alterparam pin=$level
  reset
  stop when v(clock) > 0.6
  tran 2p 640p 0 0.4p
  let vsrc = v(source)
  let vout = v(rfout)
  let vcb1 = v(xdut.a) - v(xdut.xcore.mid1)
  let vcb2 = v(xdut.b) - v(xdut.xcore.mid2)
  wrdata p1db_low_{$level}.txt vsrc vout vcb1 vcb2
  destroy all
end

alterparam bandsel=1
alterparam ftone=140e9
foreach level -40 -30 -25 -20 -17 -14 -11 -8 -5 -2
  alterparam pin=$level
  reset
  stop when v(clock) > 0.6
  tran 2p 640p 0 0.4p
  let vsrc = v(source)
  let vout = v(rfout)
  let vcb1 = v(xdut.a) - v(xdut.xcore.mid1)
  let vcb2 = v(xdut.b) - v(xdut.xcore.mid2)
  wrdata p1db_high_{$level}.txt vsrc vout vcb1 vcb2
  destroy all
end
.endc
.end
