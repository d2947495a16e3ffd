# Top trim code far below its fins

## What failed

At code 15 the pump delivers a fifth to a quarter of the current that its legs' fins promise against the reference code. Held on at the top of the control window, the down current at code 15 was 168.2 µA at tt against 52.0 µA at code 5, 3.24 times where the cumulative fins (539 against 46) give 11.7 times, so top_down_ratio_hi is 0.276. The up current in pulsed operation reads 0.200, and at the bottom of the window the down current reads 0.178 (bench pump, tt, schematic, commit 4b95cab). ss and ff read alike (see Pump at the calibrated code).

## Cause

Not found by simulation yet. In the cp netlist the 15 legs sum into one node (nd), and the mirrors and switches after it keep the same fins at every code, so at several hundred microamperes those shared devices are the likely limit at 0.7 V. The down current at code 15 falls by 44% from the top to the bottom of the window, against 13% at code 5, which points the same way.

## Status

Open. The gain trim's boundaries assume that current follows the fins, so a mismatch copy that needs a code well above the reference gets much less current than its code implies. Bench pump prints the ratios at every corner.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
