# Control-path noise analysis has no operating point at ff

## What failed

The jitter bench's control deck (benches/jitter_control.spice) first ran `op` and `.noise` directly. At tt the operating point converged. At ff, Newton iteration, gmin stepping, source stepping and ngspice's default transient operating point (100 ns steps) all failed, so no noise analysis ran. `.nodeset` lines for every node, taken from the end of a settled 20 ns transient, did not help.

## Cause

The pump's replica loop, as in pump-operating-point.md and model-pump-sweep.md. With the pump taken out of the deck the operating point converged at ff. At lock only the points with one switch on fail: with both switches off or both on, Newton iteration converges at tt, ss and ff.

## Fix

The control section sets `optran 0 0 0 10p 20n 0` for the two points with one switch on, which give the up and down currents, so each is the end of a 20 ns transient at 10 ps steps from the initial conditions. It then sets `optran 1 1 1 10p 20n 0` for the noise analyses, which try Newton iteration first. The filter's series node starts at the lock voltage. The detector overlap deck (benches/jitter_overlap.spice) uses the same fallback before its transient.

Note that a point from the transient reads a current into vctrl that the DC solution does not have, although its node voltages agree with the DC solution within 0.1 mV. At ff with both switches off it read 2.32 µA after both 10 and 40 ns of transient, against 0.09 nA from Newton iteration. At tt, with one switch on, it read the up and down currents as 42.88 and 45.09 µA against 44.06 and 44.03 µA from Newton iteration, so the error is about 1.1 µA into vctrl in both cases. The bench uses the mean of up and down, in which this cancels (43.98 against 44.05 µA), and takes the leakage figure from the Newton point.

With the dump-node pump the deck holds the up-source gate and dump at their idle values for every point with a switch on, and Newton iteration then finds every point at tt, ss and ff, so the transient fallback is no longer taken (failure note "Control deck with the dump-node pump read a runaway up current").
