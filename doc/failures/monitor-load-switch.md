# Switched load distorting the rising edge

## What failed

The first switched bus load placed an n-channel switch between the phase bus and the capacitor. In the reduced interpolator deck at tt, 2.5 GHz and ld 3 the rising-edge steps came out 1.56, 1.11, 0.68 and 0.67 LSB while the falling ones stayed within 0.70 to 1.23.

## Cause

An n-channel switch with its source on the bus stops conducting once the bus rises above VDD minus its threshold, so the capacitor drops out in the upper half of every rising edge. Rising and falling edges then differ in shape.

## Fix

The switch now grounds the bottom plate of the capacitor, whose top plate sits on the bus. Its gate-source voltage is the full supply on both edges. The same reduced deck then gave 1.05, 1.04, 1.00 and 0.95 LSB on the rising edges.
