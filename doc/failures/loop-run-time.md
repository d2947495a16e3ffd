# Loop bench: transistor run over its CPU budget

## What failed

Bench loop (transistor run, whole IP at N = 20) took 36 to 43 CPU-minutes a corner at tt, ss and ff, against the 20 CPU-minutes that any bench may take at one corner.

## Cause

Most of the time went into whole-IP runs that simulated the same free-running interval twice. The divider started from an arbitrary state, so its first steady edge came up to 1.6 N ring cycles into a run. An 11.5 ns free run found the steady divided edges, and the main run then repeated those 11.5 ns before its first reference edge. Every run used a 1 ps maximum step, which costs 24 s of CPU per simulated ns on the whole IP at tt, against 13 s at 2 ps with KLU.

## Fix

The divider starts in a known state, given as initial conditions on its TSPC nodes (the levels of a running divider eight clock cycles before its output rises). Its first divided edge then comes about 1.7 ns into a whole-IP run with no glitch at t = 0. A 3 ns check run of the whole IP measures the ring frequency (a least-squares fit over the ring edges after 1 ns) and that first divided edge. The main run starts from the same state, so its first reference edge is placed on that edge. The bench fails if the main run starts more than 25 ps out of phase or if the next divided edge does not follow one period later (within 1%).

The band and control search on the reduced deck, the check runs and the main run all use one maximum step with KLU, 80 steps a ring cycle at N × 250 MHz (2.5 ps). The ring frequency moves by about 300 ppm between 1 and 2 ps, so the search and the run it feeds must share one step.

Both decks give vdd its own initial condition, because the detector now acts within the first 2 ns, before the pump amplifier would recover from a compensation capacitor that uic starts with the wrong voltage across it (see settle-supply-initial-condition.md).
