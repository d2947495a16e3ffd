* V-to-I bias of the ring at one temperature and supply

* Fields that begin with a dollar sign are filled by clamon/bench_drift.py before the run.
.temp $temp
vdd vdd 0 $supply
vset vc 0 $first
Xvtoi vc vbp vbn vdd 0 ring_vtoi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vset $first $last $spacing
wrdata $data v(vbp) v(vbn)
.endc
