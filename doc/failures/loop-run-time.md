# Loop bench: transistor run over its CPU budget

## What failed

Bench loop (transistor run, whole IP at N = 20) took 36 to 43 CPU-minutes a corner at tt, ss and ff, against the 20 CPU-minutes that any bench may take at one corner.

## Cause

Most of the time went into whole-IP runs that simulated the same free-running interval twice. The divider started from an arbitrary state, so its first steady edge came up to 1.6 N ring cycles into a run. An 11.5 ns free run found the steady divided edges, and the main run then repeated those 11.5 ns before its first reference edge. Every run used a 1 ps maximum step, which costs 24 s of CPU per simulated ns on the whole IP at tt, against 13 s at 2 ps with KLU.

## Fix

The divider starts in a known state, given as initial conditions on its TSPC nodes (the levels of a running divider eight clock cycles before its output rises). Its first divided edge then comes about 1.7 ns into a whole-IP run with no glitch at t = 0. A 3 ns check run of the whole IP measures the ring frequency (a least-squares fit over the ring edges after 1 ns) and that first divided edge. The main run starts from the same state, so its first reference edge is placed on that edge. The bench fails if the main run starts more than 25 ps out of phase or if the next divided edge does not follow one period later (within 1%).

The check runs and the main run share one maximum step with KLU, 66 steps a ring cycle at N × 250 MHz (3.03 ps), because the ring frequency moves by about 300 ppm between 1 and 2 ps. If a whole-IP run collapses its step, the checks and the main run are all repeated at 80 steps a cycle (2.5 ps), and then at 2 ps. The reduced deck of the band and control search runs at 2 ps, because it only seeds the checks, and at ff it collapsed at 2.5 ps, once with its phase buffers unloaded (band 7) and once loaded (band 9). Its phase buffers now drive the monitor's interpolators, and ph0 and ph4 the reference path, as in the IP. With the buffers unloaded its ring ran 0.35 to 0.42% faster than the whole IP's at 2 ps, and with them loaded about 0.03% faster at 2.5 ps (tt and ss). Against the whole IP at 2.5 ps the loaded search deck at 2 ps ran 0.048 to 0.063% faster, so the search aims 0.055% above the target. At 3 ps the whole IP runs 0.072 to 0.106% slower than the search deck, so the first check starts within tolerance at ff and a second check is needed at tt and ss.

Both decks give vdd its own initial condition, because the detector now acts within the first 2 ns, before the pump amplifier would recover from a compensation capacitor that uic starts with the wrong voltage across it (see settle-supply-initial-condition.md).

## Result

A first version with a 2 ps step everywhere and a 6.5 ns check that waited for the second divided edge met every loop row but took 23.8 to 24.7 CPU-minutes. With the whole IP at 2.5 ps it took 17.8, 18.5 and 18.4 CPU-minutes at tt, ss and ff, and at 3.03 ps, as it stands, 15.4, 16.1 and 15.2 (`signoff sim` of bench loop, the three corners side by side), about 11.5 of them in the 51.9 ns main run. Every loop row is met at every corner at both steps. The monitor error at ss is 1.80 LSB at 3.03 ps against 1.74 at 2.5 ps and 1.90 at 1 ps (limit 2). Reaching 13 CPU-minutes needs a cheaper main run.
