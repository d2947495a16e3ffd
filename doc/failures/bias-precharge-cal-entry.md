# Precharge run losing its step where the pump enters cal

## What failed

With the pump steered into the presets, the precharge run of bench bias stopped with "Timestep too small" at 40.04 ns at tt, the select edge after which each copy's presets hold a preset (bench bias at tt, schematic, `signoff sim` and a harness run of `clamon.bias.precharge`). Forced time points every 20 ps from 100 ps before the edge did not help. A scratch deck that entered cal from down held on lost its step the same way at ff at 60.04 ns.

## Cause

At the edge each pump opens its output and dump paths, closes its steering switches, ties dump to vctrl and hands vp to its cal diode at once, and the solver does not converge through that step. Not isolated further.

## Fix

Both pumps of the precharge deck are steered from the start (cal and calb driven by the deck). Outside cal the detector is idle, so the output paths are off either way, and vctrl sees the same precharge once the preset is selected. The run then gave 195.4 ns at tt. No bench of the pump's rows toggles cal, because the steered runs hold a preset from the start.

At ff the run with both pumps steered from the start then lost its step 3 ps into the 20 ps select edge of the copy that starts at 0 V (bench model at ff, schematic), where the precharge switch connects vctrl to V_mid through 250 Ω. Selects that change over 500 ps run through it at ff (196.9 ns) and tt. The precharge time is taken from the select's mid-point, so the slower edge moves it by well under a nanosecond.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
