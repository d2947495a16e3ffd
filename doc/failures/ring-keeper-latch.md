# Ring keepers latch a starved stage

## What failed

A first transistor deck of the ring (four stages, 4-fin inverters, 1-fin keepers tied to the rails, 10 fF on each node) did not oscillate at tt with vc at 0.15 V and 0.35 V. It ran only at vc = 0.55 V, at 1.2 GHz. This was a scratch deck written before the schematics, run at the typical corner on transistors.

## Cause

The keepers ran from the full supply while the inverters ran from the starved rails. At low control current the cross-coupled pair was stronger than the starved inverter that had to flip it, so each stage latched.

## Fix

The keepers' sources go to the stage's own starved nodes (hp, hn, fp, fn in ring_stage), so a keeper is always starved by the same current as the inverter it opposes. The keepers are one third of the inverter's fins.
