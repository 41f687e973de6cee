first-order inductive loads as stand-ins for the wake-up bench
.param tau1=20n tau2=30n vsupply=1
ven en 0 pulse(0 {vsupply} 50n 1p 1p 1 2)
r1 en a 1k
l1 a 0 {tau1*1k}
r2 en b 500
l2 b 0 {tau2*500}
r3 en c 1k
l3 c 0 200u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 400n 0 0.5n
let ic1 = i(l1)
let ic2 = i(l2)
let power = -v(en)*i(ven)
wrdata wake_low.txt ic1 ic2 power
alterparam tau1=25n
alterparam tau2=10n
alterparam vsupply=2
reset
tran 0.2n 400n 0 0.5n
let ic1 = i(l1)
let ic2 = i(l2)
let power = -v(en)*i(ven)
wrdata wake_high.txt ic1 ic2 power
.endc
.end
