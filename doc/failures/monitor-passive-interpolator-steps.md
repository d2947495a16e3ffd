# Capacitive interpolator steps at the fast corners

## What failed

The capacitive interpolator of attempt 1 (doc/monitor.md) met the fine steps at ss (0.88 to 1.18 LSB) but gave 0.72 to 1.59 LSB at tt and 0.52 to 2.12 LSB at ff, 2.5 and 5.0 GHz, with the load chosen from N (edge decks without mismatch).

## Cause

A passive node is the weighted sum of two bus edges, which only interpolates while both buses are in transition together. The steps stay within ±20% down to about 1.7 phase spacings of bus edge and fall apart below it. The bus edge is set by the phase buffer and the capacitors, both of which move with the corner (1.5 : 1 between ss and ff at one load), and the two load bits span only 2.3 : 1.

## Fix

Not mended. The ratio of bus edge to phase spacing depends to first order on the band alone, so a load chosen from the band with a range of about 3.5 : 1 in steps of at most 1.47 : 1 would hold it. With a bus capacitor chosen by hand for each corner (up to 26 fF at ff and 2.5 GHz) every corner met ±20% at both frequencies (doc/monitor.md, attempt 3), so a third load bit chosen from the band would mend it. The first cut stays the product until that is built.
