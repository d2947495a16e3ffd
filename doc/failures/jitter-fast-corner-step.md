# Jitter bench stops on the ring at V_hi at ff

## What failed

In the CI run after the pump, bias and presets were degenerated, bench jitter stopped at ff with "timestep too small" in its ring run at V_hi (band 10, 4 ps maximum step, time 1.14 ns, node vc). The same bench had run through at ff before, when the presets set a different V_hi.

## Cause

The fast-corner ring collapses its time step at some control voltages with a 4 ps step, as the vco bench records (doc/failures/ring-fast-corner-convergence.md). The new presets moved V_hi onto such a voltage. The jitter bench had no fallback.

## Fix

The frequency runs of bench jitter rerun once at half the step when the time step collapses, as bench vco does, and say so in the log. At ff the V_hi run now runs at 2 ps and the bench gives 2.90 ps of jitter (schematic, estimate). The kick run keeps its own 1 ps step.
