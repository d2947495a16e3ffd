# Steered presets run losing its step on the supply ramp

## What failed

The seed-free steered run of bench model (one copy of bias, pump and presets, V_mid selected from the start, 100 ps maximum step) stopped with "Timestep too small" at 0.31 ns at tt, on the supply ramp (bench model at tt, schematic). The rerun at half the step went through. The first version also read V_lo and V_hi at x1.xpresets.vlo, which no longer exists, because vhi and vlo are now ports of the presets and take the copy's own node names.

## Cause

The deck forced time points from 200 ps only, and a pump steered from the start switches its cal diode and steering on during the ramp.

## Fix

Both runs of the deck force a corner every 20 ps over the first 1 ns (twice the ramp), and read v(xN.vlo) and v(xN.vhi). The rerun at half and a quarter of the step stays in place.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
