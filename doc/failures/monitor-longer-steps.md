# Longer time steps in the monitor benches

## What failed

Longer largest time steps were tried to cut the CPU time of benches interp and interp_mismatch. Six runs stopped with "Timestep too small" and a step near 1e-23 s.

| Deck | Largest step | Where it stopped |
|---|---|---|
| interp, ss, −40 °C, 2.5 GHz | 3.125 ps (a quarter LSB), with pulse or with B sources | node ph0, at 2.57 ns and at 0.42 ns |
| interp, ff, −40 °C, 2.5 GHz | 2 ps, with pulse or with B sources | node ph0, at 0.38 ns and at 0.39 ns |
| interp, ff, −40 °C, 4.0 GHz | 1.56 ps (a fifth of an LSB), with B sources | node ph0, at 0.36 ns |
| interp_edges, ss, 2.5 GHz, seed 3 | 4.17 ps (a third of an LSB) | node ph0, at 0.35 ns |
| interp_offsets, ss, 2.5 GHz, seed 1 | 6 ps and 8 ps | node pn, at 93 ps and 89 ps |
| interp_offsets, ss, 5.0 GHz, seeds 3 and 4 | 4 ps | node pn, at about 90 ps |

The offset deck at 4 ps ran through everywhere else, and over seeds 1 to 6 at ss and 2.5 GHz it gave the same 192 offsets as at 2 ps. At 5.0 GHz it did not. The turn-off offset of arbiter 15 on seed 6 read −27.3 mV against −43.0 mV at 2 ps, two bisection steps apart, which moved that seed's DNL from −0.663 to −0.543 LSB and the INL of the 20 seeds from 0.560 to 0.541 LSB.

## Cause

Each node named is an inverter input driven by an ideal source through 1 kΩ (a ring phase into phbuf and refpath, the arbiter clock into its driver), with a time constant of about 1 ps. A step several times longer leaves the trapezoidal rule ringing there while the latches switch, and ngspice cuts the step until it gives up. The latch of the arbiters regenerates over the same span, so a decision close to its offset also follows the step.

## Fix

Bench interp runs at a fifth of an LSB, at most 2 ps, and reruns its deck once at 1 ps after a step collapse, which the ff points at 2.5 and 4.0 GHz take. The edge deck keeps a quarter LSB and the offset deck keeps 2 ps, and no run of the mismatch bench at those steps has stopped. Most of the cut in CPU comes from the phase sources and the shorter bisection (Phase monitor design note, section CPU time).
