# Logic: restart during the band search or the trim hung the sequencer

## What failed

Case `n_write_calibrating` of bench logic (tt, planned figures, logic around the plant) wrote a new N during the band search. The sequencer went back through its start state and then waited in the band state for good, so the loop never locked.

## Cause

The restart cleared the count window that the band search was waiting on, but the band search itself stayed in its counting state and took `go` only when idle. It ignored the new start and waited for a window that nobody would open. The gain trim had the same hazard.

## Fix

Both modules start over on `go` from any state. The case stays in the bench, with a write of N during the band search and another during the trim.
