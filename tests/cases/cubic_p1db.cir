cubic compressors as stand-ins for the compression bench
* vcb1 and vcb2 stand in for the common-base collector swings, with a known peak
.param a3=2
vsrc src 0 sin(0 0.02 125e9)
rs src in 50
rin in 0 50
bamp out 0 v = 4*v(in) - {a3}*v(in)*v(in)*v(in)
rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 0
foreach amplitude 0.02 0.7 0.785 0.881 0.988 1.109 1.245 1.397
  alter vsrc sin = [ 0 $amplitude 125e9 ]
  tran 0.2p 80p 0 0.25p
  let vsrc = v(src)
  let vout = v(out)
  let vcb1 = 1 + v(out)
  let vcb2 = 1 - 0.5*v(out)
  wrdata p1db_low_{$&step}.txt vsrc vout vcb1 vcb2
  let step = step + 1
end
alterparam a3=4
reset
foreach amplitude 0.02 0.5 0.561 0.63 0.707 0.793 0.89 0.998
  alter vsrc sin = [ 0 $amplitude 140e9 ]
  tran 0.2p 80p 0 0.25p
  let vsrc = v(src)
  let vout = v(out)
  let vcb1 = 1 + v(out)
  let vcb2 = 1 - 0.5*v(out)
  wrdata p1db_high_{$&step}.txt vsrc vout vcb1 vcb2
  let step = step + 1
end
.endc
.end
