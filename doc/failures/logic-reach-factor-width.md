# Logic: the reach factor did not fit the pump-made presets

## What failed

With the presets made by the pump at the reference code, the edge of the control window lies about two half-steps beyond V_hi and V_lo. The reach constants of "Pump under mismatch, attempt 6" (519 and 523 in 1/256 of a half-step) and any value from 512 up would have been cut to 9 bits by the gain trim, which held the factor as `logic [8:0]`, so the end bands' reach check would have used a factor smaller by 512.

## Cause

The factor was sized for the old presets, 1.45 and 1.47 whole steps from the window's edges (376 and 371).

## Fix

The factor is 12 bits, so the edge may lie up to 16 half-steps from the preset, and the reach sum takes 12 cycles, with the half-span scaled by 16 so that the start value, doubled twelve times, keeps its weight. The planned tt presets give 501 on both sides. The logic bench's case `trim_known_answers_wide_reach` builds the gain trim with factors of 3001 and 1500 and checks the decision one unit of half-span either side of the edge.

## Status

A first version widened the factor to 10 bits only. With a lower reference current the pump-made half-step shrinks, and a factor at the 10-bit limit (1023) then stands for an edge that may lie further out than four half-steps, which is why the width went to 12 bits.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
