# Logic: callers of the old two-count trim arithmetic

## What failed

The gain trim now takes f_mid, the smaller half-span and the ratio boundaries, and the block figures carry `r_rep`. Code outside the logic that still follows the two-count trim breaks with it:

| Caller | Break |
|---|---|
| `clamon/bench_jitter.py` | calls `clamon.bands.trim_code(f_lo, f_hi, N)`, which now needs f_lo, f_mid, f_hi and N, and fails with a missing argument |
| `clamon/loop_mismatch.py` | keeps its own copy of round(G·N/D) on the whole span, which with G = 288/4096 gives codes that the RTL does not give, so bench model and bench pump_mismatch refuse their copies' trim arithmetic |
| `clamon/bench_model.py` | builds `BlockFigures` without `r_rep`, which is now a required field |
| `clamon/diagram.py` | labels the pump "4-bit trim" |

The logic bench's own cases had the same fault on the first run of the new RTL. Cases `late_phase` and `bad_write` read the removed `trim` pin, and the trim cases took D as the whole span.

## Cause

The interface between the pump, the presets and the logic changed in one step, and these files belong to the benches that measure the pump and the loop.

## Status

The logic bench's cases are fixed and pass. The other callers are open, and bench model, pump_mismatch and jitter were not run with this logic. The unit test that checks `BOUNDARY_Q12` against the legs `Npl1s` to `Npl15s` of `build/cells/cp.spice` fails until the fifteen-leg pump is netlisted, because the current pump has the four binary legs `Npl0s` to `Npl3s`.

This failure came up in the evaluation of records Pump under mismatch, attempts 8 and 9, on branch integ (head 6aaebc1). Those circuits, and any fix above, were not carried into the product (attempt 9, Not carried).
