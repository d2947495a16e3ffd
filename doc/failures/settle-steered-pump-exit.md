# Settling run from the steered pump

## What failed

Bench settle at tt missed model_agreement_settling with 24.4% against 20% once the run started from the pump as the calibration leaves it, steered into the presets at the reference code, and closed the loop 1.5 ns later (schematic, commit bb3d880). The run removed 176 ps of its 195 ps start in the first reference cycle, where the model removed 130 ps, and agreed within a few picoseconds after that.

## Cause

While a preset is selected, a replica holds the up source's gate at about 2.2 times the down current, so that the smaller half-span is always the down side. When the presets are released, the pump's amplifier takes about 30 ns to bring the up current back to the down current through the dump node, and the detector's first pulses arrive within that time, so they carry the larger up current.

## Fix

The sequencer holds a release state of 16 reference cycles (64 ns) between the precharge and the acquisition, with the presets released and the detector still off. The filter holds V_mid over that time to within a fraction of a millivolt. The settling run now starts from the blocks as they are at the end of that state (steered at the reference code for 40 ns, then released at the lock code for 64 ns) and gives 4.4% at tt (bench settle at b9d4166).

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
