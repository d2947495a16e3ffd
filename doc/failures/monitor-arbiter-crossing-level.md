# Arbiter offset at a high crossing level

## What failed

The arbiter with a 4-fin lvt input pair and both latch sides loaded alike showed 14 to 28 mV rms of offset a seed behind the capacitive interpolator, whose nodes cross near 0.32 V at ss. Behind the first-cut interpolator, whose summing nodes cross at 0.50 to 0.56 V, the same arbiter showed 40 to 99 mV rms (bench interp_mismatch at ss, seeds 1 to 10).

## Cause

At a common level that high the input pair is far into conduction when the clock rises, so the decision falls to the latch devices, whose offsets reach the input without the pair's gain.

## Fix

An arbiter must sense near mid-rail. The capacitive interpolator does, and the first-cut summing inverters do not, so the arbiter change alone was not kept.
