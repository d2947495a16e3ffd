# Stacked bias core in triode

## What failed

Stacking the bias core's devices four and eight deep, with lvt nmos and the landed 10 kΩ resistors, gave spreads that looked small but came from a core that no longer worked as a constant-gm cell. In several variants run with the bias spread harness, Nn2's drain-side device had 7 to 35 mV across it at ss and tt and the pmos mirror's drain-side device 13 to 40 mV, so I_b was set by the resistors and the supply. One variant with a 2:1 mirror reached 1% sigma at ss that way. Others kept the landed core's tail, with copies at 0.1 to 0.2 of the seed-free current.

## Cause

A stack needs more gate voltage for the same current, and the landed core already spent about 0.6 V of the 0.665 V at ss on the pmos diode, the reference diode and its 10 kΩ resistor. vbn rose to 0.41 to 0.53 V, which left the mirror and Nn2 no room.

## Fix

The final core uses slvt nmos with enough fins to stay near weak inversion (vbn 0.29 V), and drops the nmos resistors. The drain-side device of each stack was read by hand at the seed-free operating point of each variant. At ss and 125 °C Nn2's drain-side device of the final core still has only 74 mV, the least margin of the cell.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
