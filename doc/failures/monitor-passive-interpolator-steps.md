# Capacitive interpolator steps at the fast corners

## What failed

The capacitive interpolator of attempt 1 (doc/monitor.md) met the fine steps at ss (0.88 to 1.18 LSB) but gave 0.72 to 1.59 LSB at tt and 0.52 to 2.12 LSB at ff, 2.5 and 5.0 GHz, with the load chosen from N (edge decks without mismatch).

## Cause

A passive node is the weighted sum of two bus edges, which only interpolates while both buses are in transition together. The steps stay within ±20% down to about 1.7 phase spacings of bus edge and fall apart below it. The bus edge is set by the phase buffer and the capacitors, both of which move with the corner (1.5 : 1 between ss and ff at one load), and the two load bits span only 2.3 : 1.

## Fix

A third load bit (ld2) gives eight bus loads from 0 to 25.9 fF in steps of 3.7 fF, and rtl/mon_load.sv picks the setting from the searched band and N (doc/monitor.md). The band alone is not enough, because at one band the fast corner still needs more load than the slow one. The index 2 × band + 10 − N separates the corners, and with the table on that index bench interp keeps every step within 0.858 to 1.186 LSB at tt, ss and ff at 2.5 and 5.0 GHz.
