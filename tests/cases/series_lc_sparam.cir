series resonators between the ports as stand-ins for the sparam plots
* 10 ohm in series, 1 nh tuned to 125 ghz in the low state, 0.5 nh tuned to 140 ghz in the high state
.param lser=1n
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in a 10
l1 a b {lser}
c1 b out {1/((2*3.141592653589793*125e9)**2*lser)}
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 321 60e9 220e9
wrdata sp_low_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
alter l1 = 0.5e-9
let chigh = 1/((2*pi*140e9)^2*0.5e-9)
alter c1 = $&chigh
sp lin 321 60e9 220e9
wrdata sp_high_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
