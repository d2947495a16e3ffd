# Pump under mismatch, attempt 9

Rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch. The lever is the pair that the records of attempts 6 and 7 left apart: presets made by the pump's own currents, so that the count measures R·I_cp·K_vco, and a trim of 15 codes equal in ratio whose range sits low, so that copies with a very low bias current still find a code. This attempt builds both into the cells, the benches and the gain trim's values, and runs them at every corner.

## Change

The pump's four binary legs are replaced by 15 thermometer legs, one switch and two stacked mirror devices each, all of the leg's own fins, with 45 kΩ over the fins of degeneration as before. The legs carry 17, 5, 6, 8, 10, 12, 17, 21, 27, 34, 44, 56, 72, 92 and 118 fins, so codes 1 to 15 turn on 17 to 539 fins, 1.26 to 1.29 times a step and 31.7 to 1 in all (attempt 7: 1.22 a step, 16.3 to 1). The leg switches are named Npl1s to Npl15s, and the logic's BOUNDARY_Q12 is computed from their fins.

The reference code is 5 (46 fins). It can't sit lower, because the top boundary is 610 fins, half a step beyond code 15, and it must stay below 16 times the reference's fins to fit the 16 bits of BOUNDARY_Q12. With G = 84/4096 the seed-free trim lands on code 4 at tt, 5 and 6 at ss and 3 at ff. A copy whose current at the reference code lies between about 0.06 and 2.4 times the seed-free one then keeps its code within 1 to 15 at tt, against about 0.19 to 3.7 times with the legs of attempt 7, whose seed-free trim sat at the reference code 7.

While the logic holds a preset, cal is high and the pump is steered. Series devices open the output and dump paths, the up source feeds vhi, the down source draws from vlo and dump is tied to vctrl. Between pulses the up source's gate is set by the amplifier through the dump node, and held on alone the up current runs away, so the steered up current can't be the loop's. It is made larger instead. A diode of 3/8 of the up source, fed by a copy of the down source, holds the gate in cal, so the up current is about twice the down current (2.2, 2.1 and 2.2 times for the seed-free copy at tt, ss and ff). The smaller half-span is then the one below V_mid, I_dn·R_rep, and the down current is the one the loop sees, because the amplifier sets the up current equal to it on the dump node. Bench pump_mismatch measures up and down in pulsed operation within 8.2% at tt.

The presets lose their mirrors and their ibias input. vhi and vlo are tied to V_mid through R_rep = 500 Ω (ideal, scaled by res_scale), and the divider is 500 Ω a side, so the up current's excess moves V_mid by only 15 to 27 mV. cal and calb are buffered from the precharge decode. The ib_pre branch of the bias cell goes.

In rtl/gain_trim.sv only the values changed: GAIN_Q12 = 84, REF_CODE = 5, the boundaries of the legs above, and the reach factors of the tt presets of bench bias, REACH_HIGH_Q8 = 573 (256·(0.55 − V_hi)/(V_hi − V_mid)) and REACH_LOW_Q8 = 1872 (256·(V_lo − 0.15)/(V_mid − V_lo)). The low side is large because the half-span below V_mid is small. The model runs of the table were made with REACH_LOW_Q8 = 1023, the most that the gain trim's 10-bit factor then held, which extrapolates band 0 only four half-spans (about 104 mV) below V_lo. Band 0 serves only N = 10 to 12 at ff, with lock points down to 0.292 V, 65 mV below V_lo, which passes with either value, so the figures hold for 1872, which the logic's 12-bit factor now takes.

## Benches

Bench model holds down on at each of the 15 codes with vctrl at V_mid (legs run) and, in a second run of the same deck that draws the same offsets, steers each copy at the reference code from the start with V_mid selected and its vctrl left to its presets (steered run). R_rep read from the two runs must agree within 3% between copies. Each copy's code is the logic's arithmetic (`clamon.bands.trim_code`) on the ring at the copy's own V_lo, V_mid and V_hi. The copy's current is its own down current at its code at V_mid, taken along the window as the seed-free table runs at the code of the nearest current, because headroom, not the code, shapes the current over the window. The model's R_rep is V_mid − V_lo over the table's down current at code 5 and V_lo, so a wrong resistor in the cell reaches the model. A copy whose code lands on a current still moving is marked and fails the figures, as a clamp does.

Bench pump_mismatch steers every copy at the reference code in a run of its own, takes each copy's code from the calibration's three ring frequencies moved by the copy's own preset offsets, and runs the copies at those codes as before. Its ratio figures are now the smaller pump current over the code's fins against the smaller steered half-span over the reference's fins. Bench bias measures the presets with the pump steered at the reference code in one transient, and its precharge run carries a steered pump in each copy.

## Result

Every figure below comes from `signoff sim` on the schematic netlists with 20 copies and seed 1. The final runs are of commit 604b3b7 (G = 84). Bench model was run again at af1783a (ss and ff) and fe0b786 (tt, which changes only a string of the bench), after the logic's 12-bit reach factor and REACH_LOW_Q8 = 1872 were merged, and gave the same figures, except a lock time of 3.05 µs at ff (6.51, 6.55 and 7.55 CPU-minutes at tt, ss and ff). The first runs, at G = 96, are of commit 830da9d at tt and ss and of 3d769c3 at ff, whose precharge run no longer lost its step there.

| Figure | tt | ss | ff |
|---|---|---|---|
| model bw_min_mismatch_mhz / bw_max_mismatch_mhz | 7.12 / 11.78 | 6.12 / 9.74 | clamp (6.68 / 13.93 over the other pairs) |
| model pm_min_mismatch_deg | 60.95 | 61.72 | clamp (57.3 over the other pairs) |
| model clamped_copies (N and copy pairs) | 0 | 0 | 3 (copy 7) |
| model bw_min_mhz / bw_max_mhz, without mismatch | 8.05 / 8.58 | 6.97 / 8.36 | 7.88 / 8.41 |
| model pm_min_deg / lock_time_us, without mismatch | 63.06 / 3.26 | 63.36 / 3.26 | 58.96 / 3.04 |
| seed-free trim over N = 10 to 20 | 4 | 5, 6 | 3 |
| model sim_cpu_min | 5.95 | 6.39 | 6.95 |
| the same at G = 96: bw_min / bw_max mismatch (MHz) | 7.96 / 12.93 | 7.04 / 10.45 | 0 / 1000 (10 pairs clamp; 6.94 / 15.66 over the others) |
| pump_mismatch static_error_ps / static_error_free_ps | 15.77 / 10.21 | 13.60 / 8.05 | 17.12 / 10.79 |
| pump_mismatch updown_max_pct | 8.15 | 6.24 | 10.17 |
| pump_mismatch ratio_low_pct / ratio_high_pct | −14.1 / +16.4 | −11.5 / +8.2 | −9.0 / +32.1 |
| pump_mismatch trim_clamped, trim, band | 0, 4, 12 | 0, 5, 14 | 0, 3, 8 |
| pump_mismatch sim_cpu_min | 3.63 | 3.31 | 3.42 |

The CPU times of the table were taken with other designers' simulations on the machine. The costs of the changed benches at tt, each run within a quarter of an hour of bench vco at tt on the same machine (1.06 and 1.10 CPU-minutes at 01:47 and 02:02), against the same benches at e39eab5 in a second checkout:

| Bench at tt | e39eab5 (CPU-min) | a01d2fc (CPU-min) | e39eab5 / vco | a01d2fc / vco |
|---|---|---|---|---|
| model | 2.51 | 5.73 | 2.3 | 5.3 |
| pump_mismatch | 2.17 | 3.26 | 2.0 | 3.0 |
| bias | 0.16 | 0.28 | 0.14 | 0.26 |

The model bench costs most where its legs run holds 15 codes (185 ns) in place of 4 (45 ns), and the steered run adds 100 ns of 20 copies. Bench pump_mismatch adds its 100 ns steered run. Over the three corners of both benches and the planted fault the whole sign-off grows by about 16 times bench vco, about a fifth of its 80.

## Analysis

The lever works where the two earlier evaluations stopped. At tt and ss no copy clamps, the crossover of every N and copy lies within 7.12 to 11.78 MHz and 6.12 to 9.74 MHz, and the margin stays at 60.9° or more. The copy with 0.12 of the seed-free current at the reference code, which clamped in attempt 7, trims at codes 12 and 13 at tt (8.27 to 11.78 MHz). The seed-free trim sits at codes 3 to 6, so the copies use codes 2 to 13 at tt and 3 to 9 at ss. G moves the whole spread: at G = 96 tt reached 12.93 MHz and ss kept 7.04 MHz at the bottom, and G = 84 was chosen from the spread of those runs, recomputed from their run folders for G from 76 to 96 with the bench's own functions, where it leaves 2% of margin at both ends.

At ff the rows are missed, by three copies:

- Copy 7 carries 0.049 of the seed-free current at the reference code (its bias current is the lowest of the draw). Over N it asks for 516 to 620 fins' worth against a top boundary of 610, and clamps at N = 12, 18 and 19. The boundary would have to rise by about 2% to stop the clamp, and by one more step (1.3 times) to leave it a code to spare. Where it trims, at code 15, it reaches 10.90 to 11.55 MHz, because its current at code 15 is 1.5 times what the fins promise over code 5.
- Copy 2 carries 1.69 times the seed-free current. In cal its up source, asked for about twice that, runs out of headroom through the steering switch, so its half-span above V_mid is 0.68 of the one below (0.81 at tt, 0.97 at ss). The count then takes the up side as the smaller, reads the down current 1.47 times too low, and the copy runs at 11.83 to 13.93 MHz. A scratch deck with a 48-fin slvt steering switch in place of the 24-fin rvt one raised the seed-free ratio at code 8 at ff only from 1.80 to 1.96, so a copy this strong needs a steered up current that does not scale with it, or a count on the down side only, which the contract's smaller half-span does not give.
- Copies 11, 12 and 17 carry 0.11 to 0.25 of the seed-free current and run at codes 8 to 12. Their current at those codes is 1.3 to 1.5 times what the fins promise over code 5 (legs run at ff), while copies near the seed-free current follow the fins within 5% up to code 9. At a few microamperes the offsets of the pump's mirrors act in weak inversion, most of all at −40 °C, and weigh less at the higher current of the code the copy runs at. Copy 12 reaches 12.43 MHz.

Over the 217 N and copy pairs that trim at ff the crossover lies within 6.68 to 13.93 MHz with at least 57.3° of margin, so the margin row would hold without the clamp. The count at one code can't see a mismatch that changes with the current, which is what two of the three effects are. A second steered count at the code found, or mirrors held in stronger inversion at the low end of the spread, would address them. The range itself covers the spread of this draw within 2%.

The static error grew with the steering. The seed-free copy has 10.2, 8.1 and 10.8 ps at tt, ss and ff against 4.9, 4.4 and 5.1 ps before, because the series devices that open the output paths in cal sit in the pulse path and add switching charge. The worst copy has 15.8, 13.6 and 17.1 ps, inside the row's 20 ps with less margin than before (9.6, 10.2 and 8.4 ps). Bench pump_mismatch's draws differ from the model bench's, because its copies hold the detector as well. None of its copies clamps at any corner.

Only the draw of seed 1 was run. The second draw that the design review names (case L21) was not run for this circuit.

## Evaluated on the product's benches

The attempt was taken further on branch integ (head 6aaebc1), with the whole IP and every bench rewired, and three more changes, all on schematic netlists.

- The bias cell is that of attempt 8, so the copies' currents at the reference code lie within 0.73 to 1.28 of the seed-free one in place of 0.05 to 1.69.
- The ladder is placed two codes lower. Code c carries the fins of code c − 2 above (legs of 10, 3, 4, 5, 6, 8, 10, 12, 17, 21, 27, 34, 44, 56 and 72 fins, codes 1 to 15 at 10 to 329 fins), and REF_CODE is 7, which carries the 46 fins of the earlier code 5, so the presets and G (84) are unchanged. On the earlier ladder the seed 1 copies at ff used code 1 (copies with 1.65 and 1.70 of the seed-free current), which left no code to spare.
- The logic releases the presets for 16 reference cycles before it enables the detector (failure note Settling run from the steered pump).

| Figure | tt | ss | ff |
|---|---|---|---|
| model.bw_min_mismatch_mhz / bw_max_mismatch_mhz, seed 1 | 7.11 / 9.74 | 6.21 / 9.14 | 6.75 / 10.58 |
| the same, seeds 2 / 3 | 7.19 / 10.27, 7.03 / 10.75 | 6.09 / 9.23, 6.16 / 9.96 | 6.10 / 13.03, 6.71 / 10.98 |
| model.pm_min_mismatch_deg, seeds 1 / 2 / 3 | 62.53 / 62.18 / 61.83 | 62.48 / 62.37 / 61.44 | 57.42 / 56.12 / 57.35 |
| model.clamped_copies, seeds 1 / 2 / 3 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| trim codes of the seed 1 copies over N = 10 to 20 | 4 to 9 | 5 to 9 | 3 to 10 |
| pump_mismatch.static_error_ps, seeds 1 / 2 / 3 | 14.99 / 14.52 / 16.01 | 12.77 / 12.38 / 16.24 | 14.66 / 14.51 / 15.64 |
| model.bw_min_mhz / bw_max_mhz without mismatch | 8.36 / 8.91 | 6.54 / 8.09 | 6.93 / 9.07 |
| settle.agreement_pct | 4.39 | 3.24 | 33.56 |
| loop.agreement_pct | | | 10.92 |

Seed 1 comes from bench model at bb3d880 and bench pump_mismatch at bb3d880 (tt) and f69cb41 (ss and ff), seeds 2 and 3 from `make mismatch-draws` at 4c387e4 on the same circuits (bench model and pump_mismatch with --at mismatch_seed), bench settle at b9d4166 and bench loop at 6aaebc1, each a `signoff sim` run beside up to seven others. Seed 2 at ff reaches 13.03 MHz on copy 4, whose down current at the reference code is 0.252 of the seed-free one: the copy's bias lies within the core's spread, and its own pump mirrors, in weak inversion at a few microamperes, give its high codes more current than the fins promise (failure note Trim ratio in weak inversion).

## Not carried

Bench settle at ff misses model_agreement_settling with 33.6% against 20%, a row that the landed design meets. The steered presets raise V_mid at ff by about 15 mV, so the band search at N = 20 ends in band 8, 1.8% slow, where it ended in band 9, about 3% fast, and the loop acquires with up pulses. The run then follows a model with 0.8 to 0.9 of the pump current. The landed pump does the same: with its V_mid raised by 14.5 mV it also starts slow at ff and gives 30.5% (failure note Up-pulse acquisition at ff). A 100 ns filter on the pump amplifier's vctrl input (35.7%), an slvt switch in the up path (30.8%), the bias of the landed design (30.9%) and a release of 400 ns (33.5%) leave it where it is. Because the row would fail, the attempt was not carried into the product. The pump's behaviour in up-pulse acquisition at ff comes first.
