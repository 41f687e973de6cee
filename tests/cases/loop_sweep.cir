matched tee pads and reactances as stand-ins for the bypass loop steps
* each step has a pad of its own loss. the low state adds a shunt inductor at port 2,
* which lowers mu most at 1 ghz, the high state a series inductor at port 1, which lowers
* mu-prime most at 220 ghz
.param loss=1 xlow=1 xhigh=0 twopi=6.283185307179586
.param k={pwr(10, -loss/20)}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
lseries p1 a {xhigh*50/(twopi*220e9)}
r1 a b {50*(1 - k)/(1 + k)}
r2 b 0 {100*k/(1 - k*k)}
r3 b p2 {50*(1 - k)/(1 + k)}
lshunt p2 0 {50/(twopi*1e9*xlow)}
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* values go in as parameters, because $& passes only six digits
* low state: 50 ohm of susceptance at 1 ghz, pad loss 1 db plus 0.1 db per ph
foreach step 0 5 10 15 20 25 30
  alterparam loss = {1 + $step/10}
  reset
  sp dec 50 1e9 20e9
  wrdata loop{$step}ph_low_dec.txt s_1_1 s_2_1 s_1_2 s_2_2
  sp lin 401 20e9 220e9
  wrdata loop{$step}ph_low_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
end

* high state: 50 ohm of reactance at 220 ghz, pad loss 2 db plus 0.05 db per ph, shunt idle
alterparam xhigh = 1
alterparam xlow = 1e-9
foreach step 0 5 10 15 20 25 30
  alterparam loss = {2 + $step/20}
  reset
  sp dec 50 1e9 20e9
  wrdata loop{$step}ph_high_dec.txt s_1_1 s_2_1 s_1_2 s_2_2
  sp lin 401 20e9 220e9
  wrdata loop{$step}ph_high_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
