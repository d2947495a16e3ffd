# Divider bench: time-step collapse at the fast corner

## What failed

At ff (schematic, 5 GHz, N = 8, 4 ps maximum step) ngspice aborted with "Timestep too small" at 0.725 ns and blamed node ref_in, the 1 kΩ source node ahead of the clock inverter. The same case had run at 2.5 ps, and tt and ss run at 4 ps. A wire load on ref_in did not help. At ff the 5 GHz cases N = 8, 10 and 15, N = 31 and the 2.5 GHz case collapse at 4 ps. The N = 20 case, run at 2 ps for its delay, does not.

## Cause

The source node has a time constant under 1 ps, far below the step, and at ff the clock inverter's edge is fastest. The exact trigger was not isolated.

## Fix

The bench reruns a case once at half the step when ngspice reports a collapsed time step, and logs the rerun. Every ff case then passes at 2 ps. The rerun costs about 15 s a case at ff, and the ff bench takes 8.3 minutes of CPU against about 6 at tt and ss.
