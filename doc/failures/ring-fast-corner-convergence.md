# Fast-corner ring fails to converge

## What failed

The vco bench at ff (schematic, band 0) stopped with "Transient op failed, timestep too small", with every node of the operating point at nan. With the operating point skipped, the transient still collapsed its time step between 0.35 ns and 0.55 ns at vc = VDD − 0.15 V and a 2.5 ps maximum step. ngspice blamed node vc each time, but a 1 Ω resistor in series with the V-to-I gate, or no filter capacitor at all, changed nothing, so the node name misleads.

## Cause

There were two causes. The balanced operating point of a four-stage ring with cross-coupled keepers has a very high loop gain, and at ff and −40 °C Newton's method diverges from it. A single stage converges. The time-step collapse came from the dummy taps. Each phase then had a two-inverter tap, and on the seven dummies the 8-fin second inverter drove only its 0.15 fF wire load. With the taps removed, or 2 fF added on their outputs, the same point ran at a 4 ps maximum step.

## Fix

The tap is one 4-fin inverter on every phase, and clk is the inverted tap of ph4, so it has the polarity of ph0. Each bench point starts from a running state with uic: ph0 to ph3 low, ph4 to ph7 high, vc at its set value (alterparam on the .ic, then reset) and the bias nodes near their values. When a band's transient still collapses, the bench reruns that band at half the step and keeps the halved step for the bands below it.

## Still open

At ff every band still collapses at 4 ps and runs at 2 ps. The first full ff run measured bands 15 to 10 in 9 minutes, so the corner would take about 25 minutes, over the bench's 20. The ff run was stopped there, and band 0 was measured alone with the bench's own sweep at 2 ps. Finding the device that loses convergence at 4 ps, or a cheaper start, is needed before the ff row can be closed.
