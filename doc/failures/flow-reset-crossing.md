# Reset release into the divided-clock domain

## What failed

The first run of the stock flow (flow/run.sh, slow and fast corners) ended clock tree synthesis with a setup slack of −264 ps at slow. The failing check was the recovery of `u_freq_count.div_reset[0]`, and the repair could not move it.

## Cause

The first SDC took the divided-clock reset synchroniser to be cleared by the raw `rst_n`. In the RTL its clear is `rst_sync_n`, the output of the ref_clk reset synchroniser, so the release is a crossing from ref_clk to div_clk. Without an exception OpenSTA timed it as a synchronous path between 4000 ps and 1289 ps clocks, and took the closest edges of the two waveforms, about 8 ps apart.

## Fix

The SDC now bounds both crossings between the clocks (the Gray count and this reset release) with `set_max_delay -ignore_clock_latency` of one fastest divided period and drops their hold checks. The next run had no setup violation after clock tree synthesis.
