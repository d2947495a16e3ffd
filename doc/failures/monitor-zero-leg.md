# Zero-mode edge later than the reference edge

## What failed

In the first reference path the zero-mode ph0 edge and the reference edge each entered the mux at the bottom input of a 3-input NAND. A deck of refpath alone at tt, with ph0 driven like a ring phase (edge 0.25 of the period through 1 kΩ) and ref from a 4+4 fin inverter, gave a ph0-to-mux delay 11.5 ps longer than the ref-to-mux delay at 2.5 GHz and 7 ps longer at 5 GHz. Bench interp at tt and 2.5 GHz (schematic) read every known delay about 1.1 LSB short, with a largest error of 1.75 LSB.

## Cause

The zero reading stands for the reference path only if both legs have the same delay from their 50% points. A 3-stack pull-down switches well above mid-rail, so a slow rising ph0 edge reaches its threshold much later than the sharp reference edge does.

## Fix

Each leg now starts with an inverter whose pull-down (2 fins, lvt) is much stronger than its pull-up (1 fin, rvt), so it switches below mid-rail and makes up for the slow edge. The legs then feed two equal 2-input NOR gates and a NOR that merges them. In the same refpath deck the legs now differ by 1.2 ps at 2.5 GHz and 1.9 ps at 5 GHz at tt, and by 1.4 ps and 1.9 ps at ss. Equal rvt inverters of 6:1 left 3.8 ps, and slvt pull-downs overshot by 11 ps. At 5 GHz the offset between the legs is now 0.26 LSB (tt), and the remaining reading error of bench interp is the quantisation of the zero and the reading, up to 1 LSB each way.
