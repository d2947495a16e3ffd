# vco bench runs too short at ss

## What failed

The first vco bench run at ss (schematic, every band) reported "too few cycles" on every band and reran each one 1.6 times longer, which would have taken the corner past its 20 minutes. At tt the same run sizes had been enough.

## Cause

From the uic start (ph0 to ph3 low, ph4 to ph7 high) the ring needs about 1.4 periods to its first rising edge of ph0. The first period is then 1.9 times the settled one and the second 4% long, at every control voltage. Setting the bias nodes from a V-to-I operating point, and the starved rails near the supplies, did not shorten this. The transient had been sized for 8.7 periods.

## Fix

The bench skips three rising edges, so the second period no longer enters the frequency, and sizes each transient for 11.5 periods of the frequency expected from the band above. Expect the first band of a corner to take longer, because its run is sized from a fixed guess.
