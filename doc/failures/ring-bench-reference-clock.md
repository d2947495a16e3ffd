# Ring benches collapse on the unloaded reference-path clock

## What failed

When the ring decks first carried the reference path on ph0 and ph4, bench drift at tt (schematic) collapsed its 4 ps step in the cold run of band 13 at vc = 0.15 V, 0.41 ns into the run, with ngspice blaming node vc. The bench reran at 2 ps and kept that step for every later cold run, which took the corner to 6.4 CPU-minutes. The deck without the reference path ran through at 4 ps.

## Cause

The reference path starts from zero with the reference held low, fires a sampling pulse at start-up and then holds its clock high. Its output driver has 32 fins, and the first decks left its clock output with only the 0.15 fF wire load, because the arbiters were reduced to their input devices. The clock fell from 0.78 V to 0.20 V within one 4 ps step, and Newton's method lost convergence there. Initial conditions on the reference path's static nodes did not help, because the pulse still fired.

## Fix

The clock was loaded with the arbiters' clock devices as in the IP (the 16 tail devices and the 32 precharge devices), and the same cold run then completed at 4 ps. The decks now carry only the reference path's input inverters and the gates they drive, which load ph0 and ph4 as the whole cell does within 3 ppm of ring frequency, so they have no clock driver at all.
