# Pump mismatch bench: time step lost at an edge

## What failed

The 20-copy run of bench pump_mismatch stopped with "Timestep too small" at 0.27 ns (tt, trap, 50 ps maximum step, during the supply ramp) and at 32.02 ns (ss, trap and gear, on the first falling edge of ref and fb). The single seed-free copy ran through both points.

## Cause

The same as in settle-step-collapse.md: a long step that lands on a switching edge does not converge and is never recovered. The first grid of forced time points covered only the rising edges.

## Fix

A source in the deck with a corner every 20 ps over the supply ramp, every 5 ps from 10 ps before to 150 ps after each rising edge and to 60 ps after each falling edge forces the time points, with gear integration and a 50 ps maximum step elsewhere.
