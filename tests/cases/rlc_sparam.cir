series resonators as stand-ins for the two band states
* the second run of each state changes the output shunt, as the doubled bypass loop changes the amplifier
.param lser=100p twopi=6.283185307179586
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in a 50
l1 a b {lser}
c1 b out {1/((twopi*125e9)**2*lser)}
rshunt out 0 1e12
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 50 1e9 20e9
wrdata sp_low_log.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 401 20e9 220e9
wrdata sp_low_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
alter rshunt = 500
sp dec 50 1e9 20e9
wrdata loop2x_low_log.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 401 20e9 220e9
wrdata loop2x_low_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
let chigh = 1/((2*pi*140e9)^2*100e-12)
alter c1 = $&chigh
alter rshunt = 200
sp dec 50 1e9 20e9
wrdata sp_high_log.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 401 20e9 220e9
wrdata sp_high_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
alter rshunt = 1e12
sp dec 50 1e9 20e9
wrdata loop2x_high_log.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 401 20e9 220e9
wrdata loop2x_high_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
