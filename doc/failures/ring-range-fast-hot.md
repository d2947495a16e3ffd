# Slowest band misses 2.5 GHz at ff, hot and low supply

## What failed

The drift bench at ff (schematic) froze band 0 for N = 10 at −40 °C and 0.735 V, because even that band runs at 2.870 GHz at V_mid there. At 125 °C and 0.665 V the same band runs at 2.544 GHz at the bottom of the control window (0.15 V), so 2.5 GHz lies 1.74% outside the window and the loop can't lock at N = 10. No band does better, because band 0 is the slowest. The drift_reach row reads −1.74% at ff.

## Cause

The ring runs faster hot than cold at the bottom of the window. The V-to-I input (16-fin slvt over 3 kOhm) is in weak inversion at vc = 0.15 V, where its current rises with temperature. At ff band 0 makes 2.244 GHz at 0.15 V cold and 2.544 GHz hot, although the hot case also has the lower supply. At the top of the window the usual order returns (band 0 at VDD − 0.15 V makes 3.553 GHz cold and 3.277 GHz hot), so the window narrows hot from both ends. The sign-off corners never pair the fast process with 125 °C, so the vco bench's range_low (2.244 GHz at ff) does not show it.

## Fix

Not mended yet. The proposed change raises the first band element (Ce1 in band_cap) from 1.671 fF to about 3.6 fF. Element 1 is switched in for band 0 alone, so no other band moves. Band 0 now sits 6% below band 1, and about 12% would put it 5% under 2.5 GHz at ff, 125 °C and 0.665 V. A V-to-I that stays in strong inversion at 0.15 V would remove the cause instead, but it changes every band's gain.

After the change the vco bench (band overlap at every corner) and the drift bench at ff must be run again. Until then the row is listed in signoff/pending.
