# Pump under mismatch, attempt 7

Rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch. The lever is a pump trim whose 15 codes step in equal ratio rather than in equal current, so that a copy far from the seed-free current can still be trimmed to within one ratio step. It builds on attempt 6, whose presets are made by the pump's own currents at the reference code and whose gain is taken from the smaller half-span. The attempt is an evaluation and was carried only as far as bench model.

## Change

The four binary legs (weights 1, 2, 4 and 8 at 10 fins a unit) are replaced by 15 thermometer legs. Code c turns on legs 1 to c, as the band capacitors are decoded, and the legs' fins make each code about 1.22 times the one below, from 12 fins at code 1 to 196 at code 15 (16.3 to 1). Each leg keeps its two stacked devices, a switch with the fins of its leg and 45 kΩ over its fins of degeneration (50 mV at the leg's current, scaled by res_scale). The pump takes the 15 switch drives as a bus (tb1 to tb15, low where the code reaches the leg) in place of the four trim bits and their inverters. The decode of the logic's 4-bit code into that bus is not drawn, and the model benches drive the bus themselves.

| Code | Leg's fins | Fins on | Over the code below | Weight | Seed-free current at tt / ss / ff (µA) |
|---|---|---|---|---|---|
| 1 | 12 | 12 | | 0.300 | 14.2 / 11.1 / 18.1 |
| 2 | 3 | 15 | 1.25 | 0.375 | 17.6 / 13.8 / 22.5 |
| 3 | 3 | 18 | 1.20 | 0.450 | 21.0 / 16.4 / 26.9 |
| 4 | 4 | 22 | 1.22 | 0.550 | 25.5 / 19.8 / 32.7 |
| 5 | 5 | 27 | 1.23 | 0.675 | 31.1 / 24.1 / 39.9 |
| 6 | 6 | 33 | 1.22 | 0.825 | 37.7 / 29.2 / 48.4 |
| 7 | 7 | 40 | 1.21 | 1.000 | 45.4 / 35.0 / 58.3 |
| 8 | 9 | 49 | 1.23 | 1.225 | 55.1 / 42.3 / 70.8 |
| 9 | 11 | 60 | 1.22 | 1.500 | 66.8 / 51.0 / 86.0 |
| 10 | 13 | 73 | 1.22 | 1.825 | 80.3 / 60.6 / 103.6 |
| 11 | 16 | 89 | 1.22 | 2.225 | 96.1 / 71.1 / 124.9 |
| 12 | 19 | 108 | 1.21 | 2.700 | 113.1 / 81.2 / 149.2 |
| 13 | 24 | 132 | 1.22 | 3.300 | 130.7 / 90.6 / 177.5 |
| 14 | 29 | 161 | 1.22 | 4.025 | 145.6 / 98.2 / 205.3 |
| 15 | 35 | 196 | 1.22 | 4.900 | 157.0 / 104.3 / 228.0 |

The weight is the code's fins over the reference code's 40. The currents are the smaller of up and down at V_mid in the pump table of bench model at each corner (runs named under Result).

The gain trim still counts at V_lo, V_mid and V_hi and takes the smaller half-span D. G·N/D is now the wanted current over the reference code's current, and the trim picks the code nearest to it in ratio. It counts, one boundary a cycle, the 16 boundaries b for which G·N·2048 ≥ D·b, with b in 1/4096 of the reference weight. Boundaries 1 to 14 are the geometric means of neighbouring weights, and boundaries 0 and 15 lie half a step beyond codes 1 and 15 (0.268 and 5.41 of the reference weight). A count of 0 or 16 is a clamp. The model's own arithmetic reads G and the boundaries from the RTL, and a test checks the boundaries against the legs' fins.

The reference code is 7, where the seed-free trim lands at tt. It carries the 40 fins of attempt 6's code 4, so R_rep stays at 1.5 kΩ and G becomes a quarter of attempt 6's value (288/4096). The seed-free trim lands on 7 at every N at tt, on 9 at ss and on 6 at ff. The steered span at code 7 is 66, 60 and 68 mV each side of V_mid at tt, ss and ff. Over the 20 copies V_lo stayed at 0.216 V or above and V_hi at 0.529 V or below (ff, window edge 0.585 V), so every copy's presets lie inside the control window.

The legs run of bench model now holds each of the 15 codes in turn, up and then down, with the steered window right after code 7, and a current still moving is marked rather than fatal (see the failure note "Legs run over fifteen thermometer codes"). The pump table and the levels run of bench bias drive the 15 lines, the levels run at code 7.

## Result

Bench model, 20 copies of cp, bias and presets with 15 mV sigma and seed 1, schematic netlists. The figures come from one `signoff sim` at commit 285e217 (tt and ff side by side, then ss). An earlier run at ss (commit 5cf2d09, steered window after code 1) gave the same figures. The attempt 6 figures are those of its own record.

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mismatch_mhz / bw_max_mismatch_mhz, attempt 7 | clamp (7.66 / 11.93 over the other copies) | clamp (8.08 / 11.06 over the other copies) | clamp (6.99 / 12.09 over the other copies) |
| the same, attempt 6 | clamp (8.05 / 14.79 over the other copies) | 7.26 / 10.84 | clamp (7.93 / 17.22 over the other copies) |
| pm_min_mismatch_deg, attempt 7 | clamp (60.8 over the other copies) | clamp (59.9 over the other copies) | clamp (57.8 over the other copies) |
| the same, attempt 6 | clamp (57.8 over the other copies) | 60.2 | clamp (57.2 over the other copies) |
| clamped_copies (N and copy pairs), attempt 7 | 22 (copies 7 and 18) | 11 (copy 18) | 22 (copies 7 and 18) |
| the same, attempt 6 | 11 (copy 13) | 0 | 22 (copies 8 and 13) |
| seed-free trim code, attempt 7 / attempt 6 | 7 / 4 | 9 / 6 | 6 / 3 |
| bw_min_mhz / bw_max_mhz, attempt 7 | 9.15 / 9.65 | 8.68 / 9.47 | 9.43 / 9.95 |
| the same, attempt 6 | 9.15 / 9.65 | 8.68 / 9.47 | 8.67 / 9.15 |
| pm_min_deg, attempt 7 / attempt 6 | 62.6 / 62.6 | 62.1 / 62.1 | 60.0 / 59.6 |
| lock_time_us, attempt 7 / attempt 6 | 3.23 / 2.95 | 3.24 / 3.22 | 2.96 / 2.95 |
| sim_cpu_min, attempt 7 / attempt 6 | 12.4 / 10.3 | 11.0 / 9.8 | 14.6 / 12.8 |

The CPU times were taken with other work on the machine, tt and ff with two runs side by side (the earlier ss run took 15.5 CPU-minutes beside tt). The comparison takes a few more cycles than the division did, which moved the lock at N = 15 at tt into the next window of the lock detector (2.95 to 3.23 µs).

The attempt's copies are not attempt 6's copies. The legs change the devices of cp, so seed 1 gives another set of 20 offsets, and a copy number names a different draw in each record. Each copy's codes over N = 10 to 20, its crossover range in MHz and its smaller half-span against the seed-free one at N = 10:

| Copy | tt | ss | ff |
|---|---|---|---|
| 1 | 8: 8.82–9.31 (−23.2%) | 10: 8.62–9.34 (−21.9%) | 7: 9.26–9.77 (−17.8%) |
| 2 | 6: 9.67–10.20 (+25.5%) | 8: 8.85–9.68 (+19.1%) | 4–5: 8.31–10.64 (+29.6%) |
| 3 | 7: 8.81–9.30 (−2.7%) | 9: 9.39–10.23 (+5.8%) | 6–7: 7.57–9.73 (−16.9%) |
| 4 | 10–11: 8.72–10.83 (−50.9%) | 10–11: 8.27–9.77 (−25.5%) | 12: 10.50–11.14 (−69.9%) |
| 5 | 10: 10.41–10.98 (−47.7%) | 11–12: 9.48–11.06 (−36.0%) | 10: 11.44–12.09 (−57.3%) |
| 6 | 6–7: 8.65–10.13 (+11.3%) | 8–9: 8.40–9.71 (+7.9%) | 5: 9.32–9.85 (+20.2%) |
| 7 | clamp (−83.5%) | 12: 8.42–8.91 (−47.0%) | clamp (−90.5%) |
| 8 | 9: 7.66–8.09 (−37.8%) | 9: 8.08–8.81 (−0.6%) | 11–12: 6.99–8.41 (−67.6%) |
| 9 | 9: 10.12–10.68 (−31.3%) | 10–11: 8.92–10.80 (−27.9%) | 7–8: 8.01–10.95 (−28.8%) |
| 10 | 8: 8.92–9.41 (−21.1%) | 10: 8.64–9.36 (−18.6%) | 6–7: 7.53–9.94 (−17.2%) |
| 11 | 9–10: 8.72–10.48 (−39.4%) | 10–11: 8.53–9.93 (−26.9%) | 9–10: 8.44–10.75 (−52.3%) |
| 12 | 9: 9.54–10.08 (−32.2%) | 10: 9.11–9.86 (−17.3%) | 9: 9.08–9.58 (−48.3%) |
| 13 | 8: 9.57–10.10 (−14.1%) | 10: 9.11–9.87 (−12.9%) | 6–7: 8.49–10.53 (−8.8%) |
| 14 | 10–11: 9.54–11.93 (−51.9%) | 11–12: 9.13–10.63 (−40.3%) | 11: 10.88–11.51 (−65.5%) |
| 15 | 7: 8.50–8.97 (−6.3%) | 9: 8.65–9.44 (+3.2%) | 7: 8.47–8.93 (−24.7%) |
| 16 | 8: 9.34–9.86 (−15.1%) | 10: 9.44–10.23 (−12.4%) | 6–7: 8.35–10.36 (−12.3%) |
| 17 | 8: 8.46–8.92 (−22.4%) | 10: 8.51–9.22 (−17.9%) | 7–8: 8.28–10.15 (−27.1%) |
| 18 | clamp (−88.8%) | clamp (−73.9%) | clamp (−87.6%) |
| 19 | 6–7: 8.60–10.14 (+12.6%) | 8–9: 8.18–9.65 (+12.4%) | 5: 9.35–9.88 (+20.0%) |
| 20 | 6: 9.19–9.70 (+18.0%) | 8–9: 8.16–9.51 (+14.8%) | 4–5: 8.86–10.88 (+27.9%) |

## Analysis

The lever misses the rows at every corner, at ss too, where attempt 6 met them with other draws. Within the trim's reach it works. The 18 copies that trim at tt and ff and the 19 at ss keep their crossover within 7.66 to 11.93 MHz at tt, 8.08 to 11.06 MHz at ss and 6.99 to 12.09 MHz at ff, with at least 57.8° of margin. Copies with 0.3 to 0.5 of the seed-free half-span (copies 4, 8, 12 and 14 at ff) are trimmed within the rows, where attempt 6's copy at 0.34 reached 14.79 MHz on the binary legs' own ratio. A copy whose target lies near a boundary changes code over N and spreads by one step, about ±11% (copy 3 at ff, 7.57 to 9.73 MHz).

Three effects remain:

- Copies 7 and 18 clamp at tt and ff, and copy 18 at ss. Their smaller current at code 7 is 0.16 and 0.11 of the seed-free one at tt and 0.09 and 0.12 at ff (legs run of bench model). Copy 18 has a very low bias current (both currents low), and copy 7 a weak up source (its up current is half its down current). The top boundary leaves room for 5.4, 3.6 and 6.6 times the seed-free current above the seed-free code at tt, ss and ff (codes 7, 9 and 6), and these copies need 6 to 11 times it (copy 18 needs 3.8 at ss).
- Copy 5 at ff reaches 12.09 MHz at N = 12 on code 10. Its up current is 0.41 of its down current at code 7, and that weak up source gains more than the fins promise as the code rises, 1.36 times more from code 7 to code 10, while its down current follows the fins within 5%. A fixed threshold offset weighs less at a larger current, so the span counted at code 7 under-reads the up current at code 10. Copy 14 at tt (11.93 MHz, 1.20 times on its up current) and copy 4 at ff show the same effect.
- Copy 8 at ff goes the other way (6.99 MHz on codes 11 and 12). Both its currents gain 16 to 26% less than the fins from code 7 to codes 11 and 12, so the errors of its own legs above code 7 set its ratio.

The seed-free pump compresses at the top codes. Code 15 gives 3.46 times code 7 at tt and 2.98 at ss, against 4.9 by the fins, because the legs and the pump's diode run out of headroom, and the steps fall below 1.2 from about 70 µA at ss and 100 µA at tt. Only copies with a low bias current reach those codes, and they draw far less.

So the equal-ratio trim removes the binary legs' ratio error, but its range sits too high. Over the three corners the copies ask for 0.64 to 8.9 times the reference weight (copy 2 at ff up to copy 18 at tt), 14 to 1, because the seed-free target itself is 0.83 of it at ff and 1.5 at ss. The 16 to 1 range covers that only if its lower clamp boundary sits near 0.6, which puts the seed-free trim at code 3 or 4 at tt, 5 or 6 at ss and 2 or 3 at ff, low in the range rather than in its middle. The up source's mismatch, which changes with the current, is a separate limit that a count at one code can't see, and it is what takes copy 5 over 12 MHz at ff.

## Not carried

The logic bench's cases still expect the trim codes of round(G·N/D). Benches pump, pump_mismatch, settle and jitter and the IP's top level, which bench loop runs, still wire four trim bits to cp. The logic's decode of the trim code into the 15 lines is not written. None of these benches was run. The planted fault tests/faults/pump_mirror_fins.patch is written against the binary legs and no longer applies. pytest passes on the branch without tests/test_mismatch.py and tests/test_wire_load.py, which start ngspice and were not run.
