# Bias zero restart without the ib_pre branch

## What failed

With the ib_pre branch removed from the bias cell, bench bias stops in its restart check from the forced zero-current state at tt (25 and −40 °C) and at ss and −40 °C. ngspice reports "Timestep too small; initial timepoint: trouble with node vdd" after a singular matrix in the initial operating point, which holds vbn at 0 V and vbp at VDD (schematic, cell of d6873fd). The run at ss, ff, tt and 125 °C and ff and 125 °C passes.

## Cause

The initial operating point with both bias nodes held does not converge. It is not the new core: the landed core of e39eab5 with only Nopa, Nopb, Rdp and their wire loads removed fails the same deck at tt in the same way, and passes it with the branch in place, whether ib_pre reaches the presets or not. The start-up itself works. The same deck with uic added to its transient, which starts every other node at zero, restarts the new cell within 2.26 ns at tt, 2.35 ns at tt and −40 °C and 3.15 ns at ss and −40 °C (local copy of the deck, not committed).

## Status

Open. The restart deck belongs to bench bias, whose decks are being rewired for the presets, so the fix (uic, or another way to hold the zero state) is left to that change.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
