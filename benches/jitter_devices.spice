* Drain-current noise of the ring devices at instants of the cycle

* Each fixture is one device of ring_stage, copied from the cell's netlist, with its gate, source and bulk
* held at the node voltages of one instant of the running ring and its drain held through a zero-volt
* source. The noiseless current-sensing source turns the drain's short-circuit noise current into a voltage
* (1 V per A), and the gain from the gate source gives the device's gm at that instant.
@FIXTURES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
