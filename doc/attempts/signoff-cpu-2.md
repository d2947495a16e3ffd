# Sign-off CPU budget, attempt 2

## Change

Two levers, both in the benches, with no circuit, row or limit changed:

- ngspice runs every deck on one thread. Decks without `set num_threads=1` (bench interp, the settling decks and several ring decks) ran the device models on ngspice's default two OpenMP threads, which cost about a fifth more CPU for a third less wall time. clamon/ngspice.py now puts the setting ahead of every deck and refuses a deck that asks for more threads.
- Each bench takes fewer time points or fewer runs where its figures do not move: bench loop at 50 steps a ring cycle with one whole-IP check; bench interp at a fifth of an LSB with phase sources that add no breakpoints; the mismatch bench's offset search in five steps; bench settle's ring fit through the calibration's own runs; bench drift's runs ended by an edge count; benches model and pump_mismatch with shorter holds, longer steps where nothing switches and KLU; bench jitter's ring deck saving only what it writes. Bench flow reads Liberty copies without the cells that the platform does not use. Each bench's doc gives its before and after figures: doc/design.md (Bench CPU time of settle and drift), doc/model.md and doc/pump-mismatch.md, doc/monitor.md (CPU time), doc/jitter.md (Cost), and the loop notes "Loop bench: transistor run over its CPU budget" and "Loop bench: monitor zero one code off at 40 steps a cycle".

## Result

CPU-minutes of each bench, summed over its corners and points, in the CI runs of 69998c0 (before) and d19d110 (after), both clean clones with no other simulation on the machine apart from under a minute of short test decks beside the run of d19d110:

| Bench | Before | After |
|---|---|---|
| loop | 56.2 | 41.9 |
| interp (12 points) | 41.8 | 27.9 |
| interp_mismatch (4 points) | 39.7 | 29.2 |
| model | 29.2 | 21.5 |
| pump_mismatch | 26.0 | 14.8 |
| settle | 24.0 | 14.6 |
| flow | 23.7 | 20.9 |
| jitter | 20.9 | 17.1 |
| drift | 13.8 | 7.5 |
| vco (unchanged) | 11.9 | 10.6 |
| logic | 0.5 | 0.4 |
| faults | 17.5 | 12.2 |
| Whole run | 302.7 | 218.6 |

Bench vco, whose decks did not change, ran 11% faster in the second run, so about a tenth of the cut is the machine's. A second clean-clone CI run, of c42f5c5, which differs from d19d110 only in docs and comments, took 197.0 CPU-minutes (spec 186.3, faults 10.6) with the same figures, bench flow at 18.3 and bench vco at 7.7 against 10.6, so the machine's speed alone moves the whole run across the budget. A third run, of 22d029e (docs changed only), took 171.9 CPU-minutes (spec 164.8, faults 7.1), bench flow 16.8, with the same figures. One interp bench run with only the CI's flow beside it took 1.91 CPU-minutes against 1.98 in the run of d19d110, so the eight runs side by side cost the runs little. The run of d19d110 missed the budget by 19 CPU-minutes, and its bench flow took 20.9 against the 20 allowed a bench. The run of c42f5c5 met both, by less than the machine's spread, so the budget is not held with margin.

## Levers left

The fast corner is dearest, because the ring's BSIM-CMG devices collapse the time step at ff at the coarser steps (failure note "Fast-corner ring fails to converge"), so the ring sweeps, bench loop and two interp points run at a finer step there. Bench loop at ff (17.8) would save about 4 if its whole IP ran at 50 steps a cycle, but a run of bench loop at ff that tried the whole IP at 50 steps a cycle after the reduced deck's fallback collapsed there too, in its first check. The band searches of benches interp, interp_mismatch and jitter walk all 16 bands at V_mid (about 1 CPU-minute a run, 20 runs), where a walk over the bands next to the target would do. The detailed router still takes most of bench flow's time. Together they come to about 10 CPU-minutes, not enough for a margin against the machine's spread, so a third attempt needs a lever of another kind.

## As ratios to bench vco

The run of 69998c0 did not record bench vco at tt, so the figures above are restated as ratios to bench vco summed over its three corners in the same run (11.9 and 10.6 CPU-minutes), which this attempt did not change. From 69998c0 to d19d110 the whole run went from 25.4 to 20.6 times that sum, the faults from 1.47 to 1.15, bench loop from 4.72 to 3.95, interp from 3.51 to 2.63, interp_mismatch from 3.34 to 2.75, model from 2.45 to 2.03, pump_mismatch from 2.18 to 1.40, settle from 2.02 to 1.38, jitter from 1.76 to 1.61 and drift from 1.16 to 0.71, while logic stayed at 0.04. Bench flow went only from 1.99 to 1.97, so its cut from 23.7 to 20.9 CPU-minutes is no more than the machine's. Against bench vco at tt, the whole run of d19d110 took 75.4 times it (vco 2.9 CPU-minutes at tt) and that of c42f5c5 103.7 (vco 1.9), which meets and misses the budget of 80 given in Bench times. The run of 22d029e took 20.7 times the sum of vco's three corners.
