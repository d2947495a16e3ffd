# Pump current compressed at high trim codes

## What failed

Code 8 gave 73 uA and code 15 gave 116 uA instead of 80 and 150 uA (pump DC sweep at tt, transistor netlist of the pump cell with a 10 uA bias source).

## Cause

The legs of the reference mirror end on the pump's nmos diode, about 0.1 V higher than the drain of the reference pmos diode. With 20 nm channels the drain-induced barrier lowering makes the legs carry less than the diode, and the higher the code, the higher the diode's voltage.

## Fix

The pump's reference diode is lvt with 32 fins stacked by two, which brings it to 0.34 V at code 8, and each leg has 10/9 of the diode's fins per unit of weight. Code 8 now gives 84.5 uA at tt. The compression at code 15 is smaller but not gone, and the trim's linearity has not been measured on the final cell.
