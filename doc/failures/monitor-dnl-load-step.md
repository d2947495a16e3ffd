# DNL over the limit at ss from 3.5 to 4.25 GHz

## What failed

Bench interp_mismatch at ss at every N (schematic, 20 seeds, the three-bit load table of attempt 4) gave a DNL of 0.752, 0.803, 0.846 and 0.766 LSB at 3.5, 3.75, 4.0 and 4.25 GHz against at most 0.75. The rows at 2.5 and 5.0 GHz were met (0.677 and 0.682 LSB). The four points had bus edges of 2.11, 2.21 and 2.30 phase spacings with 3.7 fF, and 1.73 spacings without load at 4.25 GHz.

## Cause

The three-bit table moved the bus load in steps of 3.7 fF. At ss that step lengthens the edge by a factor of about 1.36, which is more than the range in which the DNL is met. With 3.7 fF the arbiter offsets turn into more time than 0.75 LSB above about 2.1 spacings, and without load the input crossings alone give uneven steps (0.534 LSB at 4.25 GHz). No setting lay between.

## Fix

A fourth load bit of 1.85 fF (attempt 5 of the load table) gives ss at 125 °C 1.85 fF from N = 14 to 17. Bench interp_mismatch with the table gave 0.675, 0.673, 0.683 and 0.698 LSB at 3.5, 3.75, 4.0 and 4.25 GHz, at edges of 1.82 to 2.02 spacings (schematic, 20 seeds).
