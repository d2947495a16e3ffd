# Settling bench: time step collapse after a reference edge

## What failed

The settling run of bench settle at tt (transistor refbuf, pfd, cp, filter, bias and presets, behavioural ring and
divider, 10 ps maximum step) stopped at 2.007 ns with "Timestep too small ... trouble with node ref_in", 7 ps after
the end of the first reference edge. Earlier runs with temporary detector models failed the same way at the end of
a reference edge, at 2.0, 4.0, 7.0 or 20.0 ns depending on the deck.

## Cause

Not found. The collapse depends on the step sequence and not on any one block. A small deck of the reference source,
its 1 kOhm source resistance, refbuf and one load inverter collapsed or ran depending on the load inverter's fin
count, and ran with a 5 ps or 1 ps maximum step. A capacitor on ref_in, a 1 mV shift of the source levels, a smooth
tanh source in place of the pulse, gear integration, a larger itl4 and either matrix solver did not cure it in the
whole deck.

## Workaround

The bench reruns the settling run once at half the maximum step (5 ps) when ngspice reports a collapsed step, and
keeps the first log as settle.log beside settle_half.log. At tt the rerun completed the 1 us and the loop locked,
but it took about 13.5 minutes of CPU time, and the whole bench 15.6 minutes. The collapse at 10 ps is still open,
and curing it is the way to bring the bench back towards 5 minutes a corner.
