lna blocks, self-heating of a device of each stage's size after a step to its stage current
.include @HEADER@

* the current goes into collector and base together, with the base 0.3 V under the
* collector, so VCE lies near the stages' own and the dissipation hardly moves as VBE falls
istage1 0 c1 pwl(0 0 @EDGE@ 0 @RISEN@ @CURRENT1@)
vcb1 c1 b1 0.3
xq1 c1 b1 0 0 npn13G2 nx=@SIZE1@

istage2 0 c2 pwl(0 0 @EDGE@ 0 @RISEN@ @CURRENT2@)
vcb2 c2 b2 0.3
xq2 c2 b2 0 0 npn13G2 nx=@SIZE2@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(b1) v(b2)
tran 20p @STOP@
wrdata thermal.txt v(b1) v(b2)
.endc
.end
