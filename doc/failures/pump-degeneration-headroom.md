# Pump degeneration against its headroom

## What failed

With 4 kΩ under the pump diode, the down source and the up source (and 16 kΩ under the replica), code 8 gave 36 µA against 29 µA at code 4 at ss, and at the top of the window (0.515 V) code 4 gave 22 µA up against 29 µA down (seed-free copy, model bench's leg deck run through a script, schematic).

## Cause

The drop across the pump diode's resistor raises the diode's node, which the trim legs then have to reach from VDD through their own resistor and three stacked devices. At 0.665 V that leaves no room once the current passes about 40 µA. At the top of the window the up source has its own drop on top of the 0.15 V of headroom.

## Fix

2 kΩ in the pump (about 90 mV at 44 µA) and 50 mV in the legs. Code 8 then gives 51 µA and code 4 34 µA at ss, and at 0.515 V code 4 gives 31 µA up against 34 µA down. The upper codes are still compressed, which matters only where a low I_b pushes the trim up (bias-core-mismatch.md).
