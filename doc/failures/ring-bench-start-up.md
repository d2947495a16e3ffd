# vco bench runs too short at ss

## What failed

The first vco bench run at ss (schematic, one transient a point) reported "too few cycles" on every band and reran each one 1.6 times longer, which would have taken the corner past its 20 minutes. At tt the same run sizes had been enough. The band-stepping sweep met the same start-up again at ss: band 15 ran short at vc = 0.150 V and 0.241 V and both runs were repeated.

## Cause

From the uic start (ph0 to ph3 low, ph4 to ph7 high) the ring needs about 1.3 periods to its first rising edge of ph0. At ss and vc = 0.515 V the first periods are then 1.83, 1.05, 1.008 and 1.001 times the settled one, so the start-up takes about 6 periods before a period is within 0.05%. At tt the same periods are 1.65, 1.02, 1.002 and 1.000 times. A band switch, by contrast, settles within a fraction of a period, and the first whole period after it is within 0.03% of the settled one.

## Fix

Each control voltage is one run that starts in band 15 and switches the bands down to 0, so the start-up is paid once a run. Band 15 is measured after four rising edges of each phase, and its segment is sized for 7.5 periods of start-up and one measured cycle. Every other band is measured over the first whole cycle of the earliest phase that rises 0.25 periods after its elements switch.

Note that the sweep of one transient a point measured cycles 3 to 8 and read band 15 about 0.15% low at ss because of the slow periods above. The band-stepping sweep reads it 0.12% to 0.16% higher, which is the start-up error and not a change of the ring.
