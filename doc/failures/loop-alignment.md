# Loop bench: reference aligned to a start-up glitch

## What failed

The first whole transistor run of bench loop at tt started 2.61 ns out of phase instead of in lock. The loop pulled in through a cycle slip (phase errors of 2610, -1390, -1493 and 1601 ps in the first cycles), so the count was right but the step response, the model comparison and the monitor readings of the early cycles were meaningless. The same run also stopped 1 ns after the last reference edge, before the last monitor reading was due.

## Cause

The reference edges were placed on the last divided edge of a 5 ns free run of the whole IP. The divider starts from an arbitrary state, gives a glitch on div_clk at t = 0 and its first real edge only after about 1.6 N ring cycles (6.6 ns at tt). The 5 ns run held only the glitch, so the prediction was built on it.

## Fix

The free run that fixes the phase now lasts 11.5 ns, and only a divided edge that follows the one before it by exactly one period (within 1%) is accepted, or the bench fails. The whole run ends half a reference cycle and 0.5 ns after the last reference edge, and a reading past the end of the data fails the bench. The arbiters settle within 0.45 ns of a reference edge (bench loop at tt, ss and ff, transistor schematic), so the monitor is now read a quarter cycle after each edge and the run ends a quarter cycle and 0.1 ns after the last one.

The known divider start of loop-run-time.md later replaced the 11.5 ns free run, and the one-period test of the aligned divided edge moved into the main run.
