cubic compressors with a slow bias as stand-ins for the compression and overload testbenches
* the gain factor 1 - v(x) follows the rectified input with a 0.25 ns time constant, so a level
* read before its bias has settled gives a different compression point. settled, the fundamental
* at the input amplitude a is 4 a (1 - c a^2) with c = (1 + 0.75 a3) / 4
* vce_* stand in for the collector swings, each with its own known offset and scale
.param a3=2 ftone=125e9
.param p0=0.02 p1=0.06 p2=0.6 p3=0.7 p4=0.8 p5=0.9 p6=1.0 hold=2n
benvelope envelope 0 v=pwl(time, 0, 0, 0.25n, {p0}, {0.25n+hold}, {p0},
+ {0.5n+hold}, {p1}, {0.5n+2*hold}, {p1}, {0.75n+2*hold}, {p2}, {0.75n+3*hold}, {p2},
+ {1n+3*hold}, {p3}, {1n+4*hold}, {p3}, {1.25n+4*hold}, {p4}, {1.25n+5*hold}, {p4},
+ {1.5n+5*hold}, {p5}, {1.5n+6*hold}, {p5}, {1.75n+6*hold}, {p6}, {1.75n+7*hold}, {p6})
bsrc src 0 v=v(envelope)*sin(2*pi*ftone*time)
rs src in 50
rin in 0 50
brectify 0 x i=1e-3*v(in)*v(in)
rx x 0 500
cx x 0 0.5p
bamp out 0 v=4*(1-v(x))*v(in) - a3*v(in)*v(in)*v(in)
rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 0.2p 15.75n 0 0.4p
let vsrc = v(src)
let vout = v(out)
let vce_ce1 = 1 + v(out)
let vce_cb1 = 1.2 - 0.5*v(out)
let vce_ce2 = 1.4 + 0.25*v(out)
let vce_cb2 = 1.6 + 2*v(out)
let vce_switch = -0.1*v(in)
wrdata p1db_low.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
destroy all
alterparam a3=4
alterparam ftone=140e9
reset
tran 0.2p 15.75n 0 0.4p
let vsrc = v(src)
let vout = v(out)
let vce_ce1 = 1 + v(out)
let vce_cb1 = 1.2 - 0.5*v(out)
let vce_ce2 = 1.4 + 0.25*v(out)
let vce_cb2 = 1.6 + 2*v(out)
let vce_switch = -0.1*v(in)
wrdata p1db_high.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
destroy all

* overload: one level at 0.5, ramped in and held
alterparam a3=2
alterparam ftone=125e9
alterparam p0=0.5
reset
tran 0.2p 2.25n 0 0.4p
let vsrc = v(src)
let vout = v(out)
let vce_ce1 = 1 + v(out)
let vce_cb1 = 1.2 - 0.5*v(out)
let vce_ce2 = 1.4 + 0.25*v(out)
let vce_cb2 = 1.6 + 2*v(out)
let vce_switch = -0.1*v(in)
wrdata overload_low.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
destroy all
alterparam a3=4
alterparam ftone=140e9
reset
tran 0.2p 2.25n 0 0.4p
let vsrc = v(src)
let vout = v(out)
let vce_ce1 = 1 + v(out)
let vce_cb1 = 1.2 - 0.5*v(out)
let vce_ce2 = 1.4 + 0.25*v(out)
let vce_cb2 = 1.6 + 2*v(out)
let vce_switch = -0.1*v(in)
wrdata overload_high.txt vsrc vout vce_ce1 vce_cb1 vce_ce2 vce_cb2 vce_switch
.endc
.end
