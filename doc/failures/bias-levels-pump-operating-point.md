# Preset levels with the pump in the deck

## What failed

This was met in attempt 6 (record "Pump under mismatch, attempt 6"), whose cells did not land. With the presets made by the pump's own code-4 currents, the levels deck of bench bias needs a pump steered into the presets. The DC sweep of the four select codes then failed at ff: gmin and source stepping failed and the transient operating point ended with "timestep too small" (bench bias at ff, schematic, run try_bias). At tt the same sweep ran and gave V_lo, V_mid and V_hi of 0.2846, 0.3505 and 0.4166 V.

The first transient version, started from zero with a 0.5 ns supply ramp and a 100 ps maximum step, then stopped at 0.27 ns at both tt and ff with "timestep too small" on the enable input.

## Cause

The same as in the note "Pump operating point fails at ff": ngspice finds no reliable operating point of the replica loop at ff. The transient lost its step on the supply ramp, where nothing forced short steps.

## Fix

The levels run is now one transient from zero (uic, gear). A source with a corner every 20 ps over the first 3 ns and over 0.5 ns after each select change forces the time points. The select codes 11, 10, 01 and 00 are held for 200, 60, 60 and 60 ns, vctrl and the filter start at VDD/2, and each level is the mean of the last 5 ns of its hold. The pump draws on ib_pre, an equal copy of ib_cp, so that ib_cp keeps the diode load that the start-up run meters. Bench bias then gave 0.2845, 0.3503 and 0.4163 V at tt and 0.2995, 0.3675 and 0.4354 V at ff, in 0.41 and 0.46 CPU-minutes.
