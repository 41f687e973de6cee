matched 6 dB resistive pad for the stability factors
.param k={10**(6/20)}
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in mid {50*(k-1)/(k+1)}
r2 mid 0 {100*k/(k*k-1)}
r3 mid out {50*(k-1)/(k+1)}
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 12 1e9 221e9
wrdata sp_pad.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
