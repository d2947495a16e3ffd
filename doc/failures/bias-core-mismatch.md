# Bias current under threshold offsets

## What failed

With 15 mV sigma on every device of the bias cell, I_b of the first cut moved from 0.17 to 1.48 times its seed-free value over 20 copies (bench pump_mismatch at tt, harness run of attempt 1, schematic). Two of 20 copies needed a trim code above 15 at tt after the mirrors were degenerated (attempt 3), so the gain trim clamps and the logic flags cal_fail.

## Cause

The constant-gm core sets I_b by the difference of two gate voltages across R1, about 0.1 V, and its devices sit in moderate inversion, so an offset on any of the eight core devices moves I_b by 2·ΔV/(I_b·R1). The top device of each stacked pair carries most of that, because the lower one is in triode. One device at a time at +15 mV (DC operating points of 24 bias cells, linear sum) gives 51% sigma at tt, 28% at ss and 65% at ff for the first cut.

## Status

Open. Degenerating the reference diode with its copies and lowering R1 to 7 kΩ brings the sum to 30%, 13% and 55%. A 1-fin reference diode reached 5 to 10%, but there Nn2 leaves saturation and R1 no longer sets the current, so it was not taken. The trim compensates any I_b as long as the code stays within 1 to 15, so a fix needs a larger voltage across R1 than 0.665 V allows in this core, or a wider trim.
