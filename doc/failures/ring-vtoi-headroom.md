# V-to-I input leaves saturation

## What failed

In the first V-to-I (2-fin rvt and lvt diode for vbp, 8 k and 2 k resistors) the current stopped rising above vc = 0.45 V at tt, and the gain over the window fell by a factor of three at the top. It was a DC sweep of the V-to-I alone on transistors at tt, ss and ff.

## Cause

The diode needed 0.45 V to 0.55 V of source-gate voltage at 45 µA to 90 µA, so vbp sat at 0.15 V to 0.25 V. The input device's drain was then within a few tens of millivolts of its source at the top of the window.

## Fix

The diode is a 16-fin slvt device, so vbp sits at 0.28 V to 0.4 V and the input device keeps 70 mV or more of drain-source voltage at VDD − 0.15 V at every corner. The gain still falls near 0.15 V, where the slvt input device is in weak inversion.
