# Pump table sweep fails at ff

## What failed

The model bench first measured the pump table by DC sweeps of vctrl, one for each trim code, with the switches held. At tt and ss it ran in 15 s. At ff the operating point failed, and the transient operating point ran for over 3 CPU-minutes without an answer. With .nodeset lines taken from a settled 40 ns transient at code 8, the operating point still failed at 10 of the 15 codes, code 8 among them.

## Cause

The same as in pump-operating-point.md: the replica loop has no operating point that ngspice finds reliably at ff.

## Fix

The table now comes from one transient from zero (uic, gear, 100 ps maximum step). After 30 ns of start-up the trim code steps through 1 to 15, and within each code vctrl steps through the grid, up for odd codes and down for even ones. Each code is held 24 ns after it changes and each control level 14 ns. The current is averaged over the last 2 ns of each hold, and the run fails if it moved by more than 2% from the 2 ns before.

The hold times follow what the stepped runs showed. The down current settles within 2 ns of a code change. The up current, which the replica amplifier sets, rings by about ±3% for a few ns after a control step at code 1 (tt), and near either end of the window it settles with a time constant of about 4 ns at ss. Holds of 16 and 8 ns failed the 2% check at ss (code 8 at 0.454 V moved from 82.2 to 80.2 µA). With the shorter holds the stepped table matched the DC table at tt within 0.1 µA, except code 15 at VDD − 0.15 V, where the up current read 2% lower.

Note that the slow up current near the window ends is a property of the pump, not of the bench. The loop model takes the pump as an impulse of charge and does not see it.

With the planted pump fault (tests/faults/pump_mirror_fins.patch) at tt, the stepped run's time step collapsed at 100 ps on the change from code 1 to code 2 (114 ns). The same deck ran past that point at 50 ps, so a collapsed run is repeated at half and then a quarter of the step.
