# Pump under mismatch, attempt 3

Rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch.

## Change

Bias copies as in attempt 1 with R1 at 7 kΩ, trim legs at 50 mV of degeneration to leave them headroom, and 2 kΩ under the pump's own sources.

## Result

Twenty copies with seed 1, 3.8 to 4.2 CPU-minutes a run:

| Corner | Run | Static error | Up against down | Ratio, lowest and highest |
|---|---|---|---|---|
| tt | scratch netlists | 22.2 ps | 26.7% | −22.5% and +47.2% |
| ss | scratch netlists | 18.5 ps | 11.5% | −15.3% and +17.8% |
| ff | signoff sim | 22.8 ps | 39.6% | −29.0% and +105.6% |

The model bench gave 3.80 MHz, 5.09 MHz and a clamped copy as the lowest crossover at tt, ss and ff, and the pump could not carry the planted pump fault at ss, so the product drops the pump sources' degeneration and keeps the rest. The product reads 36.8, 28.9 and 37.8 ps of static error at tt, ss and ff (bench pump_mismatch) and a lowest crossover of 4.14 and 4.36 MHz at tt and ss with a clamped copy at ff (bench model), in the CI run of 5520dff. doc/pump-mismatch.md (Attempts and Findings) gives the whole record and the analysis: the constant-gm core moves I_b by 30 to 55% sigma with 0.1 V across R1, and the pump's sources need a tenth of a volt of degeneration that 0.665 V can't spare.
