* V-to-I bias of the ring at one temperature and supply

* Placeholders are filled by clamon/bench_drift.py before the run.
.temp @TEMP@
vdd vdd 0 @SUPPLY@
vset vc 0 @FIRST@
Xvtoi vc vbp vbn vdd 0 ring_vtoi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vset @FIRST@ @LAST@ @SPACING@
wrdata @DATA@ v(vbp) v(vbn)
.endc
