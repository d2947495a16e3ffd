# Trim ratio of copies with a very low bias current

## What failed

In attempt 9 (record "Pump under mismatch, attempt 9") copies with 0.11 to 0.25 of the seed-free current at the reference code reached up to 12.43 MHz at ff, and the copy with 0.049 clamped at three N (bench model at ff, schematic, seed 1, commit 604b3b7). Copies near the seed-free current followed the fins within 5% up to code 9.

## Cause

Their current at the codes they run at (8 to 15) is 1.3 to 1.5 times what the fins promise over the reference code, and 1.5 times at code 15 for the weakest (legs run of bench model at ff). At a few microamperes the threshold offsets of the pump's mirrors act in weak inversion, most of all at −40 °C, and weigh less at the higher current of the copy's own code, so a count at the reference code alone can't see them. The weakest copy asks for 516 to 620 fins' worth over N against the top boundary of 610.

## Status

Open. The clamps stop with a top boundary about 2% higher, and a code to spare above that copy takes one more step (1.3 times). A count at the code found, or the pump's mirrors in stronger inversion at the low end of the spread, would address the ratio.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
