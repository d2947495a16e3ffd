# Pump degeneration against its headroom

## What failed

With 4 kΩ under the pump diode, the down source and the up source (and 16 kΩ under the replica), code 8 gave 36 µA against 29 µA at code 4 at ss, and at the top of the window (0.515 V) code 4 gave 22 µA up against 29 µA down (seed-free copy, model bench's leg deck run through a script, schematic). With 2 kΩ (8 kΩ under the replica) code 12 still gave only 1.20 times code 6 at ss (56 against 46 µA, V_mid). A copy with a low I_b then could not reach its current (3.80 MHz lowest crossover at tt over 20 copies), and the planted pump fault, which doubles every trim leg, moved the crossover at ss to 9.99 MHz only, so bandwidth_high no longer caught it.

## Cause

At code 8 and ss the pump diode sits at 0.48 V, 0.155 V of it across its resistor, which leaves the trim legs 0.14 V for their own resistor and three stacked devices. The down source keeps 0.08 V after its resistor and a 0.12 V switch drop, and the replica amplifier drives the up-source gate to 0.2 V, near its end, to push the current through the up source's resistor.

## Fix

The pump's own sources carry no degeneration. Code 12 then gives 1.70 times code 6 at ss (86 against 51 µA). The trim legs keep 50 mV, the presets 0.1 V and the bias copies 0.1 V, which do not sit in the pump's output path. A wider down switch (24 fins) with 1 kΩ in the pump gave 1.58 times but 70 µA up against 90 µA down at code 12, so it was not taken.
