# Model bench: pump table step lost after a code change

## What failed

The stepped pump run of bench model stopped with "Timestep too small ... trouble with node en" at 114.475 ns at ff, 0.46 ns after the trim code changed from 1 to 2, at a 100 ps maximum step. It stopped at 114.496 ns at 200 ps. The bench then reran the whole run at 50 ps, which took 127 of the bench's 708 CPU-seconds at ff. The planted pump fault had already collapsed at the same change at tt.

## Cause

The same kind of collapse as in settle-step-collapse.md. The failing time did not move with the maximum step, and a run at 50 ps went through with no visible event in the pump currents at that time. Only the code changes were affected. The control steps within a code ran at every step tried.

## Fix

A source in the deck has a corner every 50 ps over the first 1 ns after each of the 14 code changes, which forces short steps there, and the maximum step elsewhere is 400 ps. The run then completes at ff, and a 1 ns maximum step collapsed and reran at 500 ps. Against the 50 ps run at ff, and against the 100 ps run at tt, every current of the table is within 0.01% (`clamon.bench_model.pump_table` at the bench's corner header, run outside signoff). The run takes 22 CPU-seconds at ff and 23 at tt, against 133 and 59 before.
