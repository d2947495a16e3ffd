# Divider: charge sharing and coupling onto the first-stage node

## What failed

The divider bench deck at tt (schematic, 5 GHz, N = 8), rerun by hand with the cell-1 nodes probed, counted 3 input cycles per output period instead of 8. Cell 1 held A high across a clock edge, which its own logic (A' = NOR(A, B.modin.p)) forbids.

## Cause

The first stage of the A flip-flop had its clock PMOS at the supply end of the three-high pull-up. During the clock-low phase the node between the clock PMOS and the A PMOS charged to VDD. When A fell after the rising edge, the A PMOS turned on and shared that charge with xa while the clock PMOS was off. xa rose to about 0.3 V, the evaluate stage half discharged ya, and A was pulled back up.

With the order corrected, the rising edge of B still kicked the floating xa to about 0.23 V through the gate-drain capacitance of the swallow stack, because B's NMOS sat next to xa.

## Fix

Every first-stage pull-up now has its clock PMOS next to the stage output (xa, xb, xm), so no internal stack node can reach it while the clock is high. In the swallow stack the static p input is next to xa and B is at the foot, so B's edge only moves an internal node. After both changes cell 1 divides cleanly, and the bench counts exactly N at 5 and 9 GHz at tt for every tested ratio.
