# Pump-made presets at a low bias current

## What failed

In attempt 6, with the presets made by the pump's own code-4 currents through R_rep and the trim set from the smaller half-span, bench model still missed the mismatch rows at tt and ff (schematic, 20 copies with seed 1). At tt copy 13 clamps at every N and copy 14 reaches 14.79 MHz. At ff copies 8 and 13 clamp and copy 14 reaches 17.22 MHz. Every other copy lies within 8.04 to 11.46 MHz at tt and 7.93 to 11.90 MHz at ff, and ss meets the rows.

## Cause

The failing copies are those whose bias current is far below the seed-free one. The smaller code-4 current of copy 13 is 0.19 of the seed-free one at tt and 0.11 at ff, and that of copy 8 at ff is 0.13. The code these copies need lies above 15, since the seed-free code is 4 at tt and 3 at ff. Copy 14 carries 0.34 of the seed-free code-4 current at tt, so its trim lands at 11 and 12, far from the reference code. There the legs' own ratio sets the current. Its weight-8 leg gives 3.85 times its weight-4 leg against 1.9 times without mismatch (down current, tt), so codes 11 and 12 give about 1.5 times the current that the code-4 count promised.

## Status

Open. The steered span removes the pump-to-preset ratio, but it can't widen the trim's range. To keep its code within 1 to 15 at tt, a copy's smaller code-4 current must lie within about 0.26 to 8 times the seed-free one. A second steered count at the first code removes most of the legs' ratio error (tt 6.38 to 11.25 MHz without the clamped copy, from the copies' leg currents by a script outside the benches). It adds three counts, about 0.85 µs, to a lock time of 3.22 µs at ss.
