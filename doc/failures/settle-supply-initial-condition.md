# Settling bench: supply left out of the initial conditions

## What failed

With the pump's settled node voltages given as initial conditions, bench settle at tt (settling run, behavioural ring and divider) still gave model_agreement_settling of 64%. Probing the run showed the pump's up source gate (xcp.vp) at 0.845 V, above the 0.7 V supply, during the first reference cycles. The up switch opened on a source that was off, so the first up pulses delivered no charge and only the down pulses moved vctrl.

## Cause

A transient with uic takes each capacitor's initial voltage from the initial conditions of its two nodes, and a node that has none counts as 0 V, the supply node included. The amplifier's 0.5 pF compensation capacitor from vdd to vp therefore started with -0.32 V across it, and when the source held vdd at 0.7 V the far node was pushed above the rail. The amplifier then needed about 10 ns to pull it back.

## Fix

The settling deck gives vdd its own initial condition. The whole-loop run's decks (benches/loop.spice and benches/loop_search.spice) do the same, because that run no longer free-runs for 11.5 ns before its detector acts: its first reference edge now comes about 2 ns after the start.
