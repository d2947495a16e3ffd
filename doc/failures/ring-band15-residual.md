# Band 15 too slow at ss

## What failed

The vco bench sweep of band 15 at ss (schematic, V-to-I resistors 4 kΩ) topped out at 4.84 GHz at vc = VDD − 0.15 V, below the specification's 5.0 GHz. A scratch deck of the same ring with ideal load capacitors and no switches had reached 6.56 GHz.

## Cause

An element that is switched off still loads its phase. Its bottom plate carries the 0.15 fF wire load and the switch's drain junction, so each element leaves about 0.15 fF to 0.2 fF in series. Fifteen of them add 2.5 fF to 3 fF to every phase, half again the ring's own capacitance.

## Fix

The V-to-I resistors went from 4 kΩ to 3 kΩ, which raises the ring current by about a third. The band elements were then resized from a measured fit of 1/f against switched capacitance at tt, with the residue included in the intercept. Note that the residue grows with element size, so a fit must be redone whenever the elements change.
