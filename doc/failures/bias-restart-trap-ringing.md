# Bias restart check fails on trap ringing at ff with +20% passives

## What failed

The bias bench at the ff process with −40 °C, 0.735 V and res_scale = cap_scale = 1.2 (schematic) stopped in its restart check with "waveform has not settled by the end of the record". It printed no figures. Started from the forced zero-current state (vbn at 0 V, vbp at VDD, en high), I_b was still outside 5% of its operating point of 5.889 µA at the end of the 15 ns record.

## Cause

The bias cell does restart. vbn, vbp and the start-up node st reach their operating-point values (0.340 V, 0.461 V and 0.100 V) within 1 ns and hold them to seven digits. The metered current alternates from one time step to the next around the operating point, 5.50 and 6.27 µA with the bench's 5 ps steps and 4.93 and 6.85 µA with 50 ps steps over 300 ns, which is the undamped ringing of the trapezoidal rule on a stiff node. The ramp start of the same run settles to 5.889 µA without ringing.

## Fix

The two restart decks (supply ramp and zero start) now use gear, as the precharge deck does (bias-precharge-trap.md). The bias cell is unchanged. With gear, I_b settles within 5% of its operating point and holds it to the end of the record in both decks:

| Run (bench bias, schematic) | I_b | Ramp start | Zero start | sim_cpu_min of the run |
|---|---|---|---|---|
| ff, −40 °C, 0.735 V, res_scale = cap_scale = 1.2 | 5.889 µA | 0.04 ns | 0.11 ns | 0.19 |
| tt | 10.18 µA | 0.00 ns | 0.15 ns | 0.20 |

The ramp start is timed from the end of the 1 ns supply ramp, so 0.00 ns means I_b was already within 5% when the ramp ended. The start-up deck, which times I_b from en rising, still uses trap and settled in 0.20 ns at ff with +20% passives and 0.27 ns at tt.
