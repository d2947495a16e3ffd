# Pump under mismatch, attempt 2

Rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch.

## Change

As attempt 1, with 2 kΩ under the pump's own sources and each copy at the trim code that the gain trim would give it. A variant (2b) took 4 kΩ.

## Result

Twenty copies with seed 1, run by the bench's own functions on scratch netlists, 4.1 to 4.2 CPU-minutes a run:

| Variant | Corner | Static error | Up against down | Ratio, lowest and highest |
|---|---|---|---|---|
| 2 kΩ | tt | 23.8 ps | 29.3% | −21.8% and +88.0% |
| 2 kΩ | ss | 28.1 ps | 25.1% | −15.8% and +41.3% |
| 4 kΩ | tt | 19.1 ps | 18.5% | −18.6% and +42.9% |
| 4 kΩ | ss | 22.6 ps | 15.8% | −14.8% and +22.0% |

The 4 kΩ variant matched best, but at ss it gave only 36 µA at code 8 and 22 against 29 µA (up against down) at code 4 at the top of the control window, so the trim lost its upper codes. doc/pump-mismatch.md (Attempts) gives the whole record.
