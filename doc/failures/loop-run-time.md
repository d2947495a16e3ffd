# Loop bench: transistor run over its CPU budget

## What failed

Bench loop (transistor run, whole IP at N = 20) took 36 to 43 CPU-minutes a corner at tt, ss and ff, against the 20 CPU-minutes that any bench may take at one corner.

## Cause

Most of the time went into whole-IP runs that simulated the same free-running interval twice. The divider started from an arbitrary state, so its first steady edge came up to 1.6 N ring cycles into a run. An 11.5 ns free run found the steady divided edges, and the main run then repeated those 11.5 ns before its first reference edge. Every run used a 1 ps maximum step, which costs 24 s of CPU per simulated ns on the whole IP at tt, against 13 s at 2 ps with KLU.

## Fix

The divider starts in a known state, given as initial conditions on its TSPC nodes (the levels of a running divider eight clock cycles before its output rises). Its first divided edge then comes about 1.7 ns into a whole-IP run with no glitch at t = 0. A 3 ns check run of the whole IP measures the ring frequency (a least-squares fit over the ring edges after 1 ns) and that first divided edge. The main run starts from the same state, so its first reference edge is placed on that edge. The bench fails if the main run starts more than 25 ps out of phase or if the next divided edge does not follow one period later (within 1%).

The check runs and the main run share one maximum step with KLU, because the ring frequency moves with the step (about 300 ppm between 1 and 2 ps). The whole IP runs at 50 steps a ring cycle at N × 250 MHz (4 ps), and the reduced deck of the band and control search runs at the same step. At ff the reduced deck collapses at that step, as both decks do at 40 a cycle, so there the reduced deck repeats the calibration and the search at 2 ps and the whole IP runs at 66 steps a cycle (3.03 ps), then at 80 (failure note "Loop bench: time-step collapse at ff at coarser steps"). A step of 40 a cycle read the monitor's zero one code off at ss (failure note "Loop bench: monitor zero one code off at 40 steps a cycle"). The reduced deck's phase buffers drive the monitor's interpolators, and ph0 and ph4 the reference path, as in the IP. With the buffers unloaded its ring ran 0.35 to 0.42% faster than the whole IP's at 2 ps. With them loaded the whole IP runs 0.016 and 0.026% slower than the reduced deck at the same step of 40 a cycle (tt and ss), 0.048 to 0.063% slower at 80 a cycle against the reduced deck at 2 ps, and 0.06 to 0.11% slower at 66. The search aims above N f_ref by the sum of that load offset and the whole IP's slowdown at its step less the reduced deck's at its own. A whole-IP fallback to a finer step moves the control voltage by the change of that aim on the reduced deck's gain.

Both decks give vdd its own initial condition, because the detector now acts within the first 2 ns, before the pump amplifier would recover from a compensation capacitor that uic starts with the wrong voltage across it (see settle-supply-initial-condition.md).

## Result

A first version with a 2 ps step everywhere and a 6.5 ns check that waited for the second divided edge met every loop row but took 23.8 to 24.7 CPU-minutes. With the whole IP at 2.5 ps it took 17.8, 18.5 and 18.4 CPU-minutes at tt, ss and ff, and at 3.03 ps 15.4, 16.1 and 15.2 (`signoff sim` of bench loop, the three corners side by side), about 11.5 of them in the 51.9 ns main run. Every loop row is met at every corner at both steps. The monitor error at ss is 1.80 LSB at 3.03 ps against 1.74 at 2.5 ps and 1.90 at 1 ps (limit 2). Reaching 13 CPU-minutes needs a cheaper main run.

## CPU time at 50 steps a cycle

The CI run of 69998c0 took 18.1, 18.6 and 19.5 CPU-minutes at tt, ss and ff, about 15 of them in the main run at 3.03 ps. The bench now runs the whole IP and the reduced deck at 50 steps a cycle (4 ps) at tt and ss, reads the monitor a quarter cycle after each reference edge, which ends the main run 1 ns sooner (50.9 ns), and aims the search closely enough that one check has served at every corner. The table compares `signoff sim` of bench loop before this change (commit e363c44, at 18:44 UTC) with the bench as it stands (at 19:49 UTC), each with the three corners side by side on a machine at a load average of 8 to 10. Time points are ngspice's data rows.

| Corner | sim_cpu_min before | sim_cpu_min after | Main run points | Reduced-deck runs (points each) | Whole-IP checks (points each) |
|---|---|---|---|---|---|
| tt | 17.32 | 11.44 | 17310 → 12900 | 7 (1262) → 7 (638) | 1 (1009) → 1 (769) |
| ss | 17.86 | 11.10 | 17325 → 12913 | 7 (1263) → 7 (638) | 2 (1010) → 1 (773) |
| ff | 18.89 | 15.37 | 17302 → 16966 | 8 (1263) → 8 (1263) and 1 collapsed | 1 (1011) → 1 (1011) |

The final runs of this change, with the three corners side by side at 20:29 UTC on a machine at a load average of about 5, took 10.56, 9.95 and 15.36 CPU-minutes with the same figures. A second pair at tt, the unchanged bench and this one started together at 20:10 UTC, took 16.46 and 12.99 CPU-minutes, a cut of 21% against 34% in the table. In that pair the main run took 12.2 and 10.3 wall-clock minutes for 17310 and 12900 points, the check 0.80 and 0.70 minutes for 1009 and 769 points and a reduced-deck run 0.58 and 0.30 minutes for 1262 and 638 points. A whole-IP point costs more at 4 ps than at 3.03 ps, so the main run's time falls by 15% for 25% fewer points. The cut falls short of the 40% aimed at, and no larger step is converged for the monitor.

At ff the ring collapses at 50 steps a cycle, so the bench keeps 2 ps and 3.03 ps there and gains only the shorter main run (failure note "Loop bench: time-step collapse at ff at coarser steps"). Every figure keeps its row, and band and trim code are unchanged (12 and 4, 14 and 6, 9 and 3).

| Figure | Limit | tt before → after | ss before → after | ff before → after |
|---|---|---|---|---|
| count_error | 0 | 0 → 0 | 0 → 0 | 0 → 0 |
| correction_ps | ≥ 5 | 120.8 → 119.0 | 118.1 → 118.4 | 123.8 → 122.2 |
| agreement_pct | ≤ 20 | 5.57 → 5.37 | 7.01 → 6.68 | 4.79 → 4.95 |
| power_mw | ≤ 20 at tt | 1.169 → 1.170 | 0.873 → 0.873 | 1.645 → 1.645 |
| monitor_error_lsb | ≤ 2 | 0.737 → 0.992 | 0.553 → 0.484 | 0.677 → 0.658 |
| start_error_ppm | ≤ 300 | 242.6 → 36.7 | 0.35 → 96.0 | 30.5 → 214.4 |
| monitor_zero_code | | 22 → 23 | 1 → 1 | 15 → 15 |

The start error only shows where the first check fell inside its 250 ppm tolerance. The monitor error at tt rose by 0.26 LSB because the stored zero-mode word, which sits near a code edge at tt, read 23 in place of 22, which moves every error of the ten cycles down. The convergence check of the monitor is in the failure note "Loop bench: monitor zero one code off at 40 steps a cycle".

Shorter reduced-deck runs (1.8 ns with 0.4 ns to settle, in place of 2.5 and 0.8 ns) were tried and not kept. They gave the same band and code, but at ss they read the ring 0.2% faster, because it still drifts after 0.4 ns there, while at ff they read it only 0.008% faster, so the whole IP's offset from the search deck would no longer be the same at every corner.

