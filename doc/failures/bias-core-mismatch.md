# Bias current under threshold offsets

## What failed

With 15 mV sigma on every device of the bias cell, I_b of the first cut moved from 0.17 to 1.48 times its seed-free value over 20 copies (bench pump_mismatch at tt, harness run of attempt 1, schematic). Two of 20 copies needed a trim code above 15 at tt after the mirrors were degenerated (attempt 3), so the gain trim clamps and the logic flags cal_fail.

## Cause

The constant-gm core sets I_b by the difference of two gate voltages across R1, about 0.1 V, and its devices sit in moderate inversion, so an offset on any of the eight core devices moves I_b by 2·ΔV/(I_b·R1). The top device of each stacked pair carries most of that, because the lower one is in triode. One device at a time at +15 mV (DC operating points of 24 bias cells, linear sum) gives 51% sigma at tt, 28% at ss and 65% at ff for the first cut.

## Status

Open in the product. Degenerating the reference diode with its copies and lowering R1 to 7 kΩ brought the linear sum to 30%, 13% and 55%. A core of stacks of 8 slvt nmos near weak inversion, a 2:1 pmos mirror of stacks of 4 on 12 kΩ and 6 kΩ, and an output that replicates Nn2 and R1 (record Pump under mismatch, attempt 8) gave a sigma of 9.6%, 5.0% and 11.9% and a lowest copy of 0.77, 0.85 and 0.73 of the seed-free current at tt, ss and ff over 60 copies with seed 1, against 34.2%, 21.5% and 42.5% and 0.11, 0.18 and 0.09 for the landed core (bias spread harness, schematic, cells of d6873fd and e39eab5). It was evaluated with the pump of attempt 9 on branch integ and not carried, because that pump's operating point misses model_agreement_settling at ff (attempt 9, Not carried).
