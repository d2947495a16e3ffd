# Monitor deck without an operating point

## What failed

The first run of bench interp at tt and 5.0 GHz stopped in the operating point. Gmin stepping and source stepping both failed and ngspice reported "Transient op failed, timestep too small".

## Cause

The monitor holds 32 latching arbiters and two dynamic flip-flops. With the phases and the reference at rest their states are undetermined, and the solver finds no unique point.

## Fix

The bench starts the transient from zero with uic and lets the phases run for four periods before any measurement, which leaves every latch in a defined state. Each arbiter decision read by the bench comes from a clock edge inside the run.
