# Reference pulses lost in the replica at ss

## What failed

Bench interp at ss and 5.0 GHz (schematic) stopped on a reading of all zeros, and two of the five reference edges produced no arbiter clock. In that version of the bench each reference edge followed the previous falling edge by as little as 73 ps.

## Cause

The reference path copies the slow phase-bus edge (about two phase spacings at tt and more at ss), so a low time shorter than that edge never reaches the pulse generator, and the next rising edge is lost. The reference in the loop is low for 2 ns, so only the bench was at fault.

## Fix

The bench now holds the reference high for 1.2 output periods and keeps each slot three periods long, so the reference is low for at least 0.88 of a period before every edge. The zero-mode slot is five periods long and is read after 4.5 periods. Every corner then gave a reading for every edge.
