matched resistive pads at 290 K for the noise bench
.temp 16.85
.param loss=3
.param k={10**(loss/20)}
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid {50*(k-1)/(k+1)}
r2 mid 0 {100*k/(k*k-1)}
r3 mid out {50*(k-1)/(k+1)}
rl out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 6 110e9 160e9
setplot noise1
wrdata noise_low.txt inoise_spectrum
alterparam loss=6
reset
noise v(out) vs lin 6 110e9 160e9
setplot noise3
wrdata noise_high.txt inoise_spectrum
.endc
.end
