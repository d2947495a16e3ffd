# Logic: self-test phase check failed on a healthy lock

## What failed

Cases `selftest_pass` and `selftest_count_fail` of bench logic (tt, planned figures, logic around the plant) read SELFTEST with the phase check failed, although the loop held lock.

## Cause

The self-test compared each reading with the phase that the lock detector held. That phase was taken at the start of the 32 quiet readings, while the loop was still closing the last codes of its phase error. After lock the readings settled 2 to 3 codes away from it, outside the ±2 of the self-test.

## Fix

The lock detector renews its phase when lock is declared, and the self-test checks every reading against the first reading of its own run.
