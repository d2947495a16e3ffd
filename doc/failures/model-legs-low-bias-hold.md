# Legs run at a very low bias current

## What failed

This was met in attempt 6 (record "Pump under mismatch, attempt 6"), whose cells did not land. With the presets made by the pump (cp with steering switches, presets without mirrors), the 20-copy legs run of bench model at ff stopped with "copy 13, code 2 up still moves (2.31 to 2.57 µA)" (bench model at ff, schematic, run a6_model_ff, 20 ns up holds). No mismatch figure was printed at ff. The same run passed at tt and ss.

## Cause

Adding and removing devices in cp and presets changes the order of the offset draws, so seed 1 gives another set of 20 copies. Copy 13 of the new set has about a tenth of the seed-free pump current at code 2 at ff. Its replica amplifier, whose tail follows the pump's diode current, is then slow, and the up current still rose by 11% between the last two 2 ns averages of a 20 ns hold.

## Fix

The up current is now held 30 ns at each code. The down current and the steered presets settle well within their holds.
