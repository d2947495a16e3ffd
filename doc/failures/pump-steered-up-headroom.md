# Steered up current short of the down current in a strong copy

## What failed

In attempt 9 (record "Pump under mismatch, attempt 9") one copy of 20 with 1.69 times the seed-free down current at the reference code reached 13.93 MHz at ff against at most 12 MHz (bench model at ff, schematic, seed 1, commit 604b3b7). Its steered half-span above V_mid was 0.68 of the one below, where the cal diode should make the up current about twice the down current. The same copy gave 0.81 at tt and 0.97 at ss.

## Cause

In cal the up source carries about twice the copy's own down current, about 250 µA for this copy, through the 24-fin rvt steering switch, whose gate sees only the up source's drain voltage. The source runs out of headroom, the half-span above V_mid becomes the smaller one, and the gain trim counts the up side, which the loop does not see, so it reads the current 1.47 times low and picks a code with that much more current.

## Status

Open. A 48-fin slvt steering switch raised the seed-free ratio at code 8 at ff only from 1.80 to 1.96 (one pump with its bias cell and presets, a scratch deck outside the benches), so it was not taken.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
