# Fine steps too uneven at ss and −40 °C

## What failed

The interp bench at the ss process with −40 °C and 0.665 V (schematic, passives +20%) gave fine steps of 0.80 to 1.33 LSB at 2.5 GHz with the largest bus load (ld 3), and 0.83 to 1.25 LSB at 5 GHz with no load (ld 0). fine_step_high allows 1.2. The same bench at ss (125 °C) passes with 0.909 to 1.138 and 0.880 to 1.107.

## Cause

Not run down yet. At 2.5 GHz the steps repeat 0.83, 0.80, 1.04 and 1.32 LSB in every phase interval, so the three mixed interpolators (3:1, 2:2 and 1:3) switch early and the earlier phase of each pair dominates the sum. The edge at the arbiter inputs is 44 ps at 2.5 GHz and 29.5 ps at 5 GHz here, while at ff with 125 °C and 0.665 V it is 31 ps and 20 ps and the steps pass (0.90 to 1.06), so that edge length alone does not explain the failure. The load is chosen from N alone, and ld 3 is already the heaviest setting at N = 10.

## Fix

Mended by the capacitive interpolator with its load chosen from the band and N (doc/monitor.md). At this crossing bench interp now gives 0.843 to 1.116 at 2.5 GHz (band 8, setting 1) and 0.888 to 1.127 at 5.0 GHz (band 15, setting 0). The cause in the first cut's weighted pairs was not run down further, because those pairs are gone.
