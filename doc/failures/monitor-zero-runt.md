# Zero-mode pulse lost on a slow replica bus

## What failed

After the ring stage and band elements were scaled by 1.75, the band search at ss found 5.0 GHz in band 14 in place of 15, and the load table gave setting 1 there in place of 0. Bench interp at ss and 5.0 GHz (schematic, no mismatch) then read every known delay 10.09 to 10.59 LSB low, with a zero code of 13, while its fine steps stayed within 0.861 to 1.100 (bus edge 67.4 ps, 2.70 phase spacings, sim_cpu_min 1.45). Bench loop at ss read the monitor 11.8 to 12.8 LSB off in every cycle (monitor_accuracy 12.81 LSB).

## Cause

In zero mode refpath passes one ph0 pulse, half a period wide, onto its replica bus, which carries the same switched load as a phase bus. The replica starts that pulse from a settled low level, so it reaches only as far as a bus edge can travel in half a period. A copy of the bench's deck at ss and 5.0 GHz, run to the end of the zero slot with the nodes of refpath written out, gave these levels.

| Node in the zero slot | Setting 1 | Setting 0 |
|---|---|---|
| Replica bus (rout), peak | 0.458 V | 0.553 V |
| Sensing inverter (rsum), lowest | 0.256 V | 0.003 V |
| Reset trigger (ev), peak | 0.352 V | 0.750 V |
| Arbiter clock | stays high | one reset pulse |

With setting 1 the sensing inverter sees a runt, the reset pulse never starts and the arbiters get no clock in the zero slot. They hold their previous decision (in the bench, the one taken at start-up), so the stored zero is arbitrary and every later reading carries its error. The phase buses do not reach the rails either (0.031 to 0.566 V at ss, 5.0 GHz, setting 1), but they swing about mid-rail in steady state and the summing nodes still cross. Normal mode is safe, because the reference stays high for more than a period and the replica bus settles.

The fault is not tied to band 14. It appears wherever the bus edge is long against half a period, which happens at the slow corner near the top of the range unless the load is switched off. Bench interp at ss with setting 1 gave these readings (through the table at 4.0 GHz, forced at 4.5 and 4.75 GHz, and through the table before the refit at 5.0 GHz).

| f_out | Edge (phase spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|
| 4.0 GHz | 2.30 | −0.09 to +0.61 LSB | 1.67 |
| 4.5 GHz | 2.50 | −0.49 to +0.01 LSB | 1.82 |
| 4.75 GHz | 2.60 | +0.46 to +0.96 LSB | 1.83 |
| 5.0 GHz | 2.70 | −10.59 to −10.09 LSB | 1.45 |

At 4.75 GHz the zero pulse is already short enough to move the zero reading by about 0.7 LSB, and at 5.0 GHz it is lost.

## Fix

The load table was refit to the scaled ring so that ss at 125 °C takes setting 0 from N = 17 up (doc/monitor.md, attempt 3). Bench interp at ss and 5.0 GHz then reads the known delays −0.19 to +0.71 LSB off, with steps of 0.928 to 1.125 and an edge of 1.81 spacings (sim_cpu_min 1.40). Every point of make interp-sweep at tt, ss and ff then has an edge of 2.40 spacings or less and readings within 1.14 LSB, and ss at −40 °C has 2.34 spacings at most.

The refit keeps the fault out of the table's points but does not remove it. The longest edge that the table gives, 2.40 spacings, lies about 0.2 spacings under the first shifted zero and 0.3 under the lost one, measured at ss only. A zero-mode pulse that stays high for a full period or more would let the replica bus settle as it does in normal mode. That change to refpath was not made. Bench interp now fails when a slot has no arbiter clock, or more than one, in place of decoding the held outputs, and on the deck of the failing run it finds the zero slot without one.
