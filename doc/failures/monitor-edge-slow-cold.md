# Fine steps too uneven at ss and −40 °C

## What failed

The interp bench at the ss process with −40 °C and 0.665 V (schematic, passives +20%) gave fine steps of 0.80 to 1.33 LSB at 2.5 GHz with the largest bus load (ld 3), and 0.83 to 1.25 LSB at 5 GHz with no load (ld 0). fine_step_high allows 1.2. The same bench at ss (125 °C) passes with 0.909 to 1.138 and 0.880 to 1.107.

## Cause

Not run down yet. At 2.5 GHz the steps repeat 0.83, 0.80, 1.04 and 1.32 LSB in every phase interval, so the three mixed interpolators (3:1, 2:2 and 1:3) switch early and the earlier phase of each pair dominates the sum. The edge at the arbiter inputs is 44 ps at 2.5 GHz and 29.5 ps at 5 GHz here, while at ff with 125 °C and 0.665 V it is 31 ps and 20 ps and the steps pass (0.90 to 1.06), so that edge length alone does not explain the failure. The load is chosen from N alone, and ld 3 is already the heaviest setting at N = 10.

## Fix

Not mended yet. Run the interp bench at this crossing with every load setting at both frequencies first, which shows whether any load holds the steps. If one does, the load can't follow N alone, because at the ss process band 15 holds 5 GHz both cold and hot, so the found band does not tell the two apart either. The load could then be picked during the band search, where the ring runs unlocked and the sampled phase sweeps every code, so that the count of each code over a window gives the fine steps directly (a code-density test). Until then the case is listed in signoff/pending.
