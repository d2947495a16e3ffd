# Bus load switches too narrow for the larger capacitors

## What failed

The first build of the three load bits put 3.7, 7.4 and 14.8 fF on every phase bus behind switches of 2, 4 and 8 fins. Bench interp (schematic) gave fine steps of 0.880 to 1.216 LSB at tt and 2.5 GHz (setting 3) and 0.837 to 1.301 LSB at ff and 5.0 GHz (setting 2), against at most 1.2. With ideal capacitors of about the same size straight on the bus the same points had met ±20%.

## Cause

Each switch grounds the bottom plate of its capacitor, so its on-resistance sits in series with the load. At 2 fins for 3.7 fF and 8 fins for 14.8 fF that time constant is a sizeable part of a 40 to 100 ps bus edge. The edge then bends instead of following a straight ramp, and a passive interpolator node only splits the phase spacing evenly while both of its bus edges are straight. The first step of each group of four (from the 4:0 node to the 3:1 node) grows and the last one shrinks.

## Fix

The switches are 6, 12 and 24 fins, three times wider. At the same settings the steps became 0.873 to 1.105 (tt, 2.5 GHz) and 0.849 to 1.160 (ff, 5.0 GHz). refpath's replica load uses the same switch sizes.
