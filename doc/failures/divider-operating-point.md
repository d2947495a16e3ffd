# Divider: no DC operating point

## What failed

The divider bench (tt, schematic cells tspc23, div_logic and refbuf, 5 GHz, N = 8) stopped before its transient started. ngspice reported "Transient op failed, timestep too small" after gmin and source stepping, and every node voltage in the log was NaN. `.options rshunt=1e12` did not help. A copy of the deck with a static clock and only the `op` analysis failed the same way with two chained tspc23 cells, and also with one cell whose clock was held high.

## Cause

With the clock static, the TSPC nodes are held by charge alone. Whichever clock level is chosen, some stage output sits between two off devices, and in a chain the next cell's clock is one of those floating nodes. The Newton iteration on BSIM-CMG does not converge there and ends in NaN.

## Fix

The bench starts the transient from zero with `uic` and drops the power-up step of div_clk, which comes before the first clock edge. The first divided edge comes 1.1 to 1.6 output periods after the start. Every deck that holds the divider must start the same way, or give its internal nodes initial conditions.
