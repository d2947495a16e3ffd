# Model bench: sparser steps in the mismatch legs run

## What failed

The 20-copy legs run of bench model (benches/model_pump_mismatch.spice) takes about 2450 time points, and 750 of them fall in the first 8 ns, because every forced point is a breakpoint after which ngspice cuts the step to a tenth. Sparser forced points were tried to cut its CPU time. Every run below used the corner's header and seed 1 through `clamon.loop_mismatch.measure`, outside signoff.

| Forced points (start-up / after each change) | Maximum step | Corner | Result |
|---|---|---|---|
| 200 ps / 100 ps | 400 ps | tt | collapsed at 8.70 ns, just past the start-up points |
| 200 ps / 100 ps | 200 ps | tt | ran, 929 points, 74 CPU-s against 154, leg currents within 0.3% |
| 200 ps / 100 ps | 100 ps | tt | ran, 1458 points, 102 CPU-s, leg currents within 0.02% |
| 200 ps / 100 ps | 200 ps | ff | collapsed at 0.47 ns, on the supply ramp |
| 200 ps / 100 ps | 100 ps | ff | collapsed at 36.06 ns, 60 ps after the change from code 8 to 4 |
| 200 ps / 100 ps | 50 ps | ff | collapsed at 36.57 ns |
| 50 ps / 25 ps | 200 ps | ff | collapsed at 8.37 ns, just past the start-up points |

## Cause

The same collapse as in settle-step-collapse.md. At ff the copies need short steps within the first 100 ps after a switching instant and over the whole start-up, where the copy with the lowest bias current is still starting.

## Fix

None taken. The run keeps a forced point every 50 ps over the first 8 ns and every 25 ps over 0.5 ns after each change, with a 100 ps maximum step, which runs at tt, ss and ff.

## Later

With the pump of attempt 4, forced points every 200 ps over the first 8 ns and the 25 ps points after each change, at a 100 ps maximum step and with KLU, ran at tt, ss and ff, and gave every leg current within 1e-6 of the 50 ps start-up points at ff (`clamon.loop_mismatch.measure` at the bench's corner header, outside signoff). The run now uses them. The points after each change and the maximum step are unchanged, because those are where the runs above collapsed.
