# Control-path noise analysis has no operating point at ff

## What failed

The jitter bench's control deck (benches/jitter_control.spice) first ran `op` and `.noise` directly. At tt the operating point converged. At ff, Newton iteration, gmin stepping, source stepping and ngspice's default transient operating point (100 ns steps) all failed, so no noise analysis ran. `.nodeset` lines for every node, taken from the end of a settled 20 ns transient, did not help.

## Cause

The pump's replica loop, as in pump-operating-point.md and model-pump-sweep.md. With the pump taken out of the deck the operating point converged at ff.

## Fix

The deck sets `optran 0 0 0 10p 10n 0` before its analyses, so every operating point is the end of a 10 ns transient at 10 ps steps from the initial conditions, and the filter's series node starts at the lock voltage. At ff the sensed vctrl current then no longer moved between 10 and 30 ns of optran (3.16 µA either way with the pump off). The detector overlap deck (benches/jitter_overlap.spice) uses the same setting before its transient.

Note that an operating point from optran is the state of a transient that has settled, not a DC solution. A node with a time constant longer than 10 ns would be caught mid-way, which is why the filter's series node is started at its final voltage.
