# Bias spread operating point

## What failed

The bias spread harness first took one DC operating point of its 60 copies. For a stacked variant at ff the operating point failed after gmin and source stepping, and ngspice then sat in its transient operating point for over 12 minutes until it was stopped. Once en was tied to the supply in place of an inverter, the landed core's operating point at tt failed with a singular matrix. A transient from en rising failed in its own operating point with en low.

## Cause

The copies are independent, but one matrix holds all of them, so one copy that Newton can't reach fails the whole point. The self-biased cores with stacks of 4 and 8 devices have many internal nodes at picoamperes when off.

## Fix

The operating point keeps en on its own source at VDD, because with en tied to the supply the new cell's operating point at ff had not converged after 5 CPU-minutes. Where the single operating point fails, the harness sweeps the supply up from zero in 14 steps, with en tied to it, and reads the currents at the top, so that each point starts from the one below. The landed core at tt gives the same 60 currents with this sweep as with its single operating point from the inverter deck (sigma 34.2%, lowest 0.106), and the sweep and the operating point agree for the landed core at ss and the new cell at tt and ss. At ff the sweep itself stalled in gmin and source stepping near zero supply for both cells and was stopped after 5 to 6 CPU-minutes, so it is kept as the second try only. With --transient the new cell's copies start from zero on a supply ramp and give the same figures at tt, ss and ff.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
