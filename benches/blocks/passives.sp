lna blocks, kit devices of the matching networks as one-ports
.include @HEADER@

@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac @SWEEP@
wrdata passives.txt @PROBES@
.endc
.end
