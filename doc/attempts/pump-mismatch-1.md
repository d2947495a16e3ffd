# Pump under mismatch, attempt 1

Rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch.

## Change

The bias copies, the preset mirrors and the trim legs were degenerated with the kit's ideal resistors at about 0.1 V of drop, and the pump's own up and down sources with 1 kΩ. Every copy ran at trim code 4.

## Result

Twenty copies with seed 1 at tt, run by the bench's own functions on scratch netlists (not through `signoff sim`), 3.4 CPU-minutes:

| Figure | First cut | Attempt 1 |
|---|---|---|
| static error, worst copy | 38.7 ps | 28.2 ps |
| up against down, worst copy | 63.7% | 36.6% |
| pump-to-preset ratio, lowest and highest | −26.8% and +168% | −25.1% and +122% |

The static error stayed over 20 ps, and the ratio still moved the crossover after trim far outside 6 to 12 MHz. doc/pump-mismatch.md (Attempts) gives the whole record.
