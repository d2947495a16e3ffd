# Long bus edges at 125 °C

## What failed

`make interp-sweep` at 125 °C with the three-bit load table of attempt 4 (bench interp, schematic, no mismatch) gave bus edges of 2.43 to 3.59 phase spacings at ff from 2.75 to 5.0 GHz and 2.38 to 2.68 at tt from 2.75 to 3.5 GHz, against about 2.3 at most. At ff and 4.0 GHz (band 3, 25.9 fF) the bench first stopped, because the rising crossing of summing node 9 with its complement fell 0.04 ps before the period that it reads and the next one 0.01 ps past its end. That was a fault of the bench, which now looks an eighth of a period past the end for a crossing, and the rerun gave 0.894 to 1.072 at 3.4 spacings. The fine steps of every other run were within ±20%.

## Cause

The band search finds the ring faster at 125 °C than at −40 °C, so a hot die lands in a lower band than a cold die of the same corner. The table took the low band for a fast corner and gave the heaviest loads, while the hot phase buffers are the slowest and need the least.

## Fix

The four-bit table of attempt 5 gives each band and N that a hot die reaches its own load. For tt and ff at 125 °C the edge time of the sweep fits a time proportional to the load plus about 6 fF, and the entries were set for about 2.0 to 2.3 spacings. Bench interp with the table gave 2.16 to 2.31 spacings at ff and 125 °C from 2.75 to 5.0 GHz, and 2.06 to 2.18 at tt and 125 °C from 2.75 to 3.5 GHz, with steps of 0.856 to 1.077 (schematic). At ff and 4.0 GHz it gave 0.881 to 1.065 at 2.16 spacings. The same 25.9 fF forced on the schematic of attempt 5 gave 0.895 to 1.071 at 3.42 spacings.
