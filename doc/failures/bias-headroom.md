# Bias core out of headroom

## What failed

The first draft of the bias core had a one-fin lvt reference device (Nn1) stacked twice, four one-fin devices for Nn2 and two-fin lvt pmos mirrors stacked twice. It was run as a hand netlist in ngspice at tt before the schematic was drawn. vbn sat at 0.49 V and vbp at 0.23 V, so the pmos mirror Np3 had 0.21 V across it and Nn2 had 0.11 V. Both were at the edge of triode. I_b moved from 7.0 to 13.6 uA as VDD went from 0.60 to 0.80 V, and from 7.1 uA (ss) to 14.3 uA (ff).

## Cause

The one-fin reference device needs 0.49 V of gate drive at 10 uA when stacked, and the lvt pmos diode needs 0.47 V. Their sum leaves no room for the mirror and Nn2 at 0.7 V.

## Fix

The reference device has 2 fins (vbn 0.40 V), Nn2 has 8 fins, and the pmos mirrors are 4-fin slvt (Vsg 0.31 V), still stacked twice. R1 is 9.5k. Every stack now has at least 0.29 V across it at tt, and I_b is 10.2, 10.1 and 10.8 uA at tt, ss and ff in the bias bench. The supply sensitivity is still about 13% per 100 mV at tt, because nothing in the core is cascoded.
