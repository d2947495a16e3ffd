# Zero-mode clock swallowed at ss with a loaded replica bus

## What failed

Bench interp at ss and 5.0 GHz (schematic) with the load forced to setting 1, one step above the table's setting 0, gave no arbiter clock at all in the zero slot. The zero code was the decision left from the start of the run, and every known delay read 4.1 to 4.6 LSB off. With the table's setting 0 the clock fires and the readings are 1.7 to 2.4 LSB off, and at ss and 3.75 GHz (setting 1) they are up to 0.84 LSB off. At tt and ff, and at ss and 2.5 GHz, they stay within 0.66 LSB.

## Cause

In zero mode refpath passes one ring pulse of ph0, which is high for only half a period (100 ps at 5 GHz), through the replica bus. The replica bus carries the fixed 8 fF, the dummy inverter and the switched loads, so at ss its delay approaches the pulse width. The pulse then shrinks on its way and, with more load, vanishes. A reference edge in normal mode is followed by more than a period of high level and is never shortened, so the two modes no longer see the same replica delay.

## Fix

Not mended. The table keeps setting 0 at ss for every N from 16 to 20, where the clock still fires, and bench loop at ss holds monitor_accuracy (doc/monitor.md). A zero-mode pulse stretched to about a period (set by the ph0 edge, cleared by the next ph4 edge) would remove the dependence on the load. Until that is built and checked, signoff/pending lists it.
