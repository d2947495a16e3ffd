# Pump under mismatch, attempt 6

Rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch. The lever is a gain trim that measures the pump's own current: the preset span is made by the pump's up and down sources, so the trim no longer relies on the ratio of the pump to the presets' mirrors.

## Change

The pump has a steering switch on each source (Npcal, 12 fins, from the up source to vcal_hi, and Nncal, 4 fins, from vcal_lo to the down source) and an inverter for the select (Npic, Nnic). While the gain trim measures, the trim code is held at 4, both sources are steered, and the output and dump switches are off. The presets cell keeps its V_mid divider and mux and loses its own mirrors. V_hi and V_lo are vcal_hi and vcal_lo, each tied to V_mid through R_rep = 1.5 kΩ (scaled by res_scale, as the filter's R is), so V_hi − V_mid = I_up·R_rep and V_mid − V_lo = I_dn·R_rep. Because both sources run at once, V_mid itself moves by (I_up − I_dn) times the divider's 2.5 kΩ, and the three counts see the same V_mid.

The gain trim counts at V_lo, V_mid and V_hi and divides by the smaller half-span, because at lock the smaller current acts. G = 1150/4096 was set from the model bench without mismatch, which puts the crossover at 8.7 to 9.7 MHz at the three corners. The reach constants follow the tt levels (519 and 523).

The reference code is 4 because the seed-free trim lands on 4 at every N at tt, and code 4 is a single leg. Every copy whose trim stays at 4 is then counted on the very leg that runs at lock, so the legs' own ratio drops out. The seed-free trim lands on 6 at ss (legs 2 and 4) and on 3 at ff, so a fixed code can match only one corner. An estimate from the copies' leg currents, by a script outside the benches, gave a lowest and highest crossover of 7.70 to 12.46 MHz at tt for code 3, 8.04 to 14.28 MHz for code 4 and up to 14.71 MHz for codes 5 to 7, each with the same clamped copy.

R_rep puts the code-4 span at about 66 mV each side of V_mid at tt, 60 mV at ss and 68 mV at ff. Over the 20 copies V_lo stayed at 0.208 V or above and V_hi at 0.574 V or below (ff, window edge 0.585 V), so every copy's presets lie inside the control window.

The model bench measures each copy's presets with the sources steered at code 4 for 16 ns, after the leg currents, and holds the up current 30 ns at each code (see the failure note "Legs run at a very low bias current"). The levels run of bench bias became a transient with the pump steered into the presets (see "Preset levels with the pump in the deck").

## Result

Bench model, 20 copies of cp, bias and presets with 15 mV sigma and seed 1, schematic netlists. The attempt's figures come from `signoff sim` at the bench code of commit 02bbf97 (tt and ff in one run, ss in another). The baseline is the run of commit 85f16c9 made beside it.

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mismatch_mhz / bw_max_mismatch_mhz, attempt 6 | clamp (8.05 / 14.79 over the other copies) | 7.26 / 10.84 | clamp (7.93 / 17.22 over the other copies) |
| the same, baseline | 3.78 / 12.10 | 4.05 / 11.74 | clamp |
| pm_min_mismatch_deg, attempt 6 | clamp (57.8 over the other copies) | 60.2 | clamp (57.2 over the other copies) |
| the same, baseline | 57.2 | 58.9 | clamp |
| clamped_copies (N and copy pairs), attempt 6 | 11 (copy 13) | 0 | 22 (copies 8 and 13) |
| the same, baseline | 0 | 0 | 9 |
| bw_min_mhz / bw_max_mhz, attempt 6 | 9.15 / 9.65 | 8.68 / 9.47 | 8.67 / 9.15 |
| the same, baseline | 8.99 / 9.65 | 7.52 / 9.32 | 8.67 / 9.15 |
| pm_min_deg, attempt 6 | 62.6 | 62.1 | 59.6 |
| lock_time_us, attempt 6 | 2.95 | 3.22 | 2.95 |
| lock_time_us, baseline | 2.93 | 2.94 | 2.66 |
| sim_cpu_min, attempt 6 | 10.3 | 9.8 | 12.8 |
| sim_cpu_min, baseline | 8.8 | 9.3 | 10.9 |

The CPU times of the attempt were taken with two runs side by side and other work on the machine.

The attempt's copies are not the baseline's copies. Adding devices to cp and removing them from presets changes the order of the draws, so seed 1 gives another set of 20 offsets. The same arithmetic applied to the baseline's own leg currents (script outside the benches) gave 6.95 to 13.72 MHz with copies 6 and 8 clamped at tt, 6.29 to 10.24 MHz at ss, and four clamped copies at ff.

The lever meets the rows at ss and misses them at tt and ff. It does what it was meant to do for the copies whose smaller code-4 current lies within a factor of two of the seed-free one (15, 18 and 15 of the 20 at tt, ss and ff). Their crossover lies within 8.05 to 11.46 MHz at tt, 7.38 to 10.84 MHz at ss and 7.93 to 11.18 MHz at ff, with at least 59.0° of margin. The misses come from copies with a very low bias current. Copy 13 (0.19 of the seed-free code-4 current at tt, 0.11 at ff) and copy 8 at ff need a code above 15 and clamp, and copy 14 (0.34 at tt) lands at codes 9 to 12, far from code 4, where its legs' own ratio gives 1.5 times the current that the count promised (see "Pump-made presets at a low bias current"). So the constant-gm core's spread, not the pump-to-preset ratio, now sets these rows.

Because the rows are missed at tt and ff, the change was not carried into the product, and the landed pump and presets are those of attempt 4. The attempt changed the cells, the gain trim's RTL (third count, smaller half-span, G = 1150/4096, reach constants 519 and 523), the bench decks' port lists, the model and bias benches and their tests, and the planned tt presets. It did not reach a steering select from the logic to the pump, a detector that holds both switches off while the sources are steered, the plant's presets following the pump current, or the logic bench's cases, which still took D as the whole span and failed 7 of its cases on the changed RTL. Benches pump_mismatch, jitter, interp, settle and loop were not run with it.

## Analysis

Over the copies that do not clamp, the lever holds the crossover within 7.4 to 11.5 MHz at every corner, so the pump-to-preset ratio no longer decides these rows. What is left is the trim's range against the constant-gm core's spread. At tt a copy's smaller code-4 current must lie within about 0.26 to 8 times the seed-free one for its code to stay within 1 to 15, and the core's spread of 30 to 55% sigma puts one copy of 20 near 0.1 to 0.2. A trim whose steps are equal in ratio would widen the range at the same 4 bits, and a second steered count at the first code would remove the legs' ratio error (an estimate from the copies' leg currents gives 6.38 to 11.25 MHz at tt without the clamped copy, at about 0.85 µs more lock time). Neither was built, so the analysis does not show these rows out of reach.
