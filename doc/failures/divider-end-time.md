# Divider bench: end-of-run check on a rounded end time

## What failed

The divider bench at ss (schematic, 6.5 GHz, N = 15) raised "transient stopped at 1.046e-08 s of 1.046e-08 s" although ngspice had finished the run.

## Cause

The deck wrote the end time with six significant digits, while the end-of-run check compared the last time point with the unrounded value. At 6.5 GHz the rounding lost more than the check's tolerance of one part in a million.

## Fix

The bench rounds the end time once and uses the same number in the deck and in the check.
