# Interpolator steps bunched by contention

## What failed

The first interpolator had sharp phase-buffer outputs (an 8+8 fin second stage, about 7 ps edges) and took its frequency setting as a load on the summing nodes. Bench interp at tt and 5.0 GHz (schematic, ld 0) gave fine steps from 0.49 to 1.61 LSB in a repeating pattern of 1.13, 1.57, 0.78 and 0.49. A reduced deck of three phase buffers and four interpolators with arbiter loads showed that a larger summing-node load does not cure it (6 fF gave 0.58 to 1.48).

## Cause

In a weighted inverter pair the input that has not switched yet still drives its node the other way. With step-like inputs the node sees a net drive of (4 − 2w) units between the two edges instead of (4 − w), so the weights act doubled and the mixed nodes crowd towards the next coarse phase. Loading the summing node slows the edge but leaves that ratio alone.

## Fix

The phase-bus edge is slowed instead, so that both inputs of a pair are in transition together. The second stage of phbuf is 4+4 fins and each interpolator carries the load of its leading input, a fixed capacitor and two more switched by ld0 and ld1. The summing nodes keep only about 1 fF. With 5.5, 2 and 4.5 fF on the bus, bench interp gave steps from 0.82 to 1.13 LSB at tt and 5.0 GHz and from 0.90 to 1.08 LSB at tt and 2.5 GHz.

At ff the same values failed (0.75 to 1.26 at 5.0 GHz, 0.65 to 1.55 at 2.5 GHz), because the fast devices and the 0.8 capacitor scale make the bus edge about 0.6 times as long as at tt while the setting follows N alone. The bus load was raised to 8, 3 and 6.5 fF, and the first short step left at every corner (the 3:1 node is early by about 0.15 LSB) was trimmed with 0.1 fF more on the 3:1 node and 0.05 fF more on the 2:2 node. The trim moves the steps about twice as far at ss as at ff, so it is kept that small.
