# Settling bench: ring characterisation found no operating point

## What failed

The first band-scan run of bench settle at tt (deck ring_band7, the ring with its phase loads, outbuf and the
divider at N = 20) stopped before the transient. ngspice reported singular matrices, failed gmin and source
stepping, and "Transient op failed, timestep too small". The same happened with a throwaway behavioural ring in
place of spice/ring.spice, so the fault was in the deck and not in the ring.

## Cause

An oscillator and a dynamic TSPC divider have no stable DC solution. Holding ph0 and ph4 with `.ic` during the
operating point did not help, because the rest of the loop still had to balance at mid-rail.

## Fix

The ring decks start the transient from initial conditions (`tran ... uic`) with ph0 low and ph4 high, and every
other node at 0 V. The ring starts within the first few hundred picoseconds, and the frequency is taken from the
last six cycles of each run, so the start-up does not enter the figures.
