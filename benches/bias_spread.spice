* Bias current of many bias copies, each into the pump's reference diode

* supplies
* Every node is shunted with 100 GOhm, as in the bias bench's decks, for the stacks' internal nodes.
Vdd vdd 0 @SUPPLY@
Vss vss 0 0
.options rshunt=1e11
.options method=gear

* en held high
@ENABLE@

* the pump's reference diode stack, copied from its netlist
@LOAD@

* the bias cell of each copy, with its own offsets
@CELLS@

* copies, each metered on ib_cp
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@ANALYSIS@
wrdata @DATA@ @VECTORS@
.endc
