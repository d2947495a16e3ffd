# Fast-corner ring fails to converge

## What failed

The vco bench at ff (schematic, band 0) stopped with "Transient op failed, timestep too small", with every node of the operating point at nan. With the operating point skipped, the transient still collapsed its time step between 0.35 ns and 0.55 ns at vc = VDD − 0.15 V and a 2.5 ps maximum step. ngspice blamed node vc each time, but a 1 Ω resistor in series with the V-to-I gate, or no filter capacitor at all, changed nothing, so the node name misleads.

## Cause

There were two causes. The balanced operating point of a four-stage ring with cross-coupled keepers has a very high loop gain, and at ff and −40 °C Newton's method diverges from it. A single stage converges. The time-step collapse came from the dummy taps. Each phase then had a two-inverter tap, and on the seven dummies the 8-fin second inverter drove only its 0.15 fF wire load. With the taps removed, or 2 fF added on their outputs, the same point ran at a 4 ps maximum step.

## Fix

The tap is one 4-fin inverter on every phase, and clk is the inverted tap of ph4, so it has the polarity of ph0. Each run starts from a running state with uic: ph0 to ph3 low, ph4 to ph7 high, vc at its set value (alterparam on the .ic, then reset) and the bias nodes near their values. When a run still collapses, the bench reruns it at half the step and keeps the halved step for the control voltages above it. The log of the collapsed run is kept beside the rerun's as vco_runN_collapsed.log.

## Still open

At ff the 4 ps step still collapses. With the band-stepping sweep the run at vc = 0.259 V stopped at 0.485 ns, reporting node vc, so four of the five ff runs are at 2 ps and the corner costs about 2 CPU-minutes against 1.4 at tt. The collapse is not a Newton iteration limit. On that run, itl4 = 40, vntol = 1e-5, rshunt = 1e12 and the sparse solver in place of KLU left it at exactly 0.485 ns, and reltol = 1e-3, xmu = 0.4, trtol = 3, a 10 fF filter capacitor and a 3.9 ps step each moved it to between 0.37 ns and 1.31 ns. Only the halved step ran through. A step sized for 40 steps a cycle of each run's fastest band (4 ps down to 3.5 ps at ff) collapsed in every run above vc = 0.15 V, while 3 ps ran through at 0.259 V and 0.585 V and read band 15 0.03% and 0.14% lower than 2 ps. The device that loses convergence has not been found.
