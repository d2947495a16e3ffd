# First-cut monitor misses the DNL row

## What failed

Bench interp_mismatch at ss (schematic, 20 seeds, 15 mV on every monitor device) gave a largest DNL of 2.21 LSB at 2.5 GHz and 1.91 LSB at 5.0 GHz against at most 0.75 LSB, with four and five missing codes. Every seed missed the row at both frequencies.

## Cause

Two terms of about the same size. The decision instants of the summing nodes alone give up to 1.12 and 1.24 LSB, because each summing node is driven by its own weighted inverter pair and a few percent of drive change moves the node over its slow edge. The arbiter offsets add 30 to 77 mV rms a seed, because the summing nodes cross at 0.50 to 0.56 V, where the 2-fin input pair has little gain over the 1-fin latch, and only one side of the latch drives an output inverter.

## Fix

The product now has the capacitive interpolator with one arbiter for each phase pair (doc/monitor.md). Each summing node is a compensated capacitive divider, so its only active device is the phase buffer in front of it, and each arbiter has a 4-fin input pair against 1 fin in the latch and drives one output from each latch side. Bench interp_mismatch at ss then gives 0.677 LSB at 2.5 GHz and 0.683 LSB at 5.0 GHz with the load from the table, and no missing codes.
