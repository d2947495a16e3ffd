# Legs run over fifteen thermometer codes

## What failed

This was met in attempt 7 (record "Pump under mismatch, attempt 7"), whose cells did not land. With the pump trim in 15 thermometer legs, the 20-copy legs run of bench model (seed 1, schematic) stopped three times at tt on copy 18:

| Run | Holds | Stop |
|---|---|---|
| scratch netlists, bench functions | 30 ns at code 15, then 16 ns up and 5 ns down at each code | code 15 up still moves (4.55 to 7.24 µA) |
| `signoff sim` at 5cf2d09 | 45 ns at code 15, 10 ns up at codes 8 to 14, 16 ns at 2 to 7, 30 ns at 1 | code 4 up still moves (3.21 to 3.12 µA) |
| `signoff sim` at 474341d | as above, steered window after code 1 | V_hi still moves (0.3552 to 0.3538 V) |

The first run also took about 10.5 CPU-minutes, against 4.4 for the four codes of attempt 6. The run at ss of 5cf2d09 passed.

## Cause

Copy 18 carries 0.14 of the seed-free current at the reference code. Its bias core took about 32 ns to start, so the first code was still rising at the end of its hold. Its up current took 15.2 ns to come within 1% of the value at the end of the hold at codes 2 and 3 and 26 ns at code 1, but no more than 8.3 ns at codes 8 to 14, because the tail of the replica amplifier follows the pump's diode current. At code 4 it still drifted by 2.8% over the last 4 ns of a 16 ns hold. The steered window came after the step from code 1 to code 7, a factor of 3.3 in current, which the same copy's replica loop had not followed after 16 ns. The cost follows the simulated time (359 ns in the first run), because the solver's error control and not the 200 ps step limit sets most of its steps.

## Fix

The first code is held 45 ns, and the up current 10 ns at codes 8 to 14, 16 ns at codes 2 to 7 and 30 ns at code 1 (332 ns in all). A current still moving by more than 2% is kept and marked, and the model fails where a copy's trim reaches a marked code, so the drift of a copy that clamps in any case no longer stops the run. The steered window follows the reference code's own windows, where the replica loop has already settled at code 7.
