# Loop and settling benches: pump replica unsettled at the start

## What failed

Bench settle at tt (settling run, behavioural ring and divider) gave model_agreement_settling of 55%. The run and the sampled model agree within 2 ps from cycle 7 on, but in the first cycles the run removed about 100 ps less phase error than the model (cycle 2: -24 ps against -131 ps).

## Cause

Both benches start from initial conditions (uic), because the ring and the TSPC divider have no operating point. The pump's replica amplifier then needs about 30 ns to settle from zero, so the up current was wrong during the first reference cycles, which are the cycles that the comparison weighs most.

## Fix

A short run of bias, presets and pump at the starting control voltage settles them from zero over 40 ns, measures the up and down currents for the model, and gives the node voltages as initial conditions to the settling and whole-loop runs.
