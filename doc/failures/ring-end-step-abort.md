# Ring sweep aborts on its last step

## What failed

The first band-stepping vco runs at ss (schematic, vc = 0.515 V, 4 ps maximum step) stopped with "Timestep too small; time = 1.1603e-08, timestep = 5e-24: trouble with node vband15#branch". The bench took this for a collapse and reran the point at 2 ps, which moved band 15 by 0.2% and doubled the cost of every later point.

## Cause

The abort comes after the transient has reached its stop time. The data file ends on the stop time, and the reported time is the stop time. Moving the stop time by 4 ps kept the abort, a PULSE source in place of the PWL band enables kept it, and a stop time of 11603.37 ps ran clean, so it is a rounding of the last step in ngspice and not a fault of the circuit.

## Fix

The bench accepts a run whose only faults are aborts at its own stop time, and only when its table also reaches the stop time. Any other error in the log, or an abort before the stop time, still fails the run or sends it to the halved step.
