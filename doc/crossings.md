# Corner crossings

The three sign-off corners pair the slow process with the hot end and low supply, and the fast process with the cold end and high supply, and move the ideal resistors and capacitors with the transistors. The specification's ranges allow other pairings, and a block can fail at one of those while passing all three corners. Each block's shortest bench is therefore run once, outside CI, at four crossings.

| Crossing | Process | VDD | Temperature | res_scale, cap_scale | signoff options |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | −40 °C | 1.2 | `--corner ss --at temp=-40` |
| ff_hot | ff | 0.665 V | 125 °C | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| ff_rc_high | ff | 0.735 V | −40 °C | 1.2 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2` |
| ss_rc_low | ss | 0.665 V | 125 °C | 0.8 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8` |

The benches are vco (ring), interp (monitor), divider, pump (detector and pump) and bias (bias and presets). Every run is on the schematic netlists (transistors, ideal R and C).

## Running the crossings

```
make -j2 crossings
```

This runs the 20 bench and crossing pairs, two side by side, and writes the printout of each to `build/crossings/BENCH.CROSSING.txt`, with the exit code of `signoff sim` on its last line. Each run's decks and logs stay in `build/crossings/BENCH.CROSSING/`. A pair whose printout exists is not run again, so remove `build/crossings` to start over. The target fails at the end if any run failed or missed a row. The whole set took 88 CPU-minutes here, half of it in the four vco runs of the earlier ring sweep (7 to 20 CPU-minutes each), and about 70 minutes of wall time with two runs side by side. With the current sweep a vco run at a crossing takes 1.2 to 2.9 CPU-minutes.

## Results

Every figure below is from the run named by its bench and crossing, on the schematic. A row is the specification's limit, and a budget is the plan's figure for a bench that has no row yet. Figures in bold miss their row or budget.

### vco

The vco runs are of the ring as it is now, scaled by 1.75 and with the V-to-I's floor resistor R0 at 3.45 kΩ (bench vco, schematic, run once outside CI beside other simulations). The last two columns take the fast process at 125 °C with the ff corner's passives and the nominal and high supply, which row range_low_fast_hot runs in CI.

| Figure | Row or budget | ss_cold | ff_hot | ff_rc_high | ss_rc_low | ff, 125 °C, 0.70 V | ff, 125 °C, 0.735 V |
|---|---|---|---|---|---|---|---|
| fmin_ghz | range_low, at most 2.5 GHz | 0.907 | 2.248 | 0.892 | 1.920 | 2.304 | 2.354 |
| fmax_ghz | range_high, at least 5.0 GHz | 5.979 | 7.797 | 6.098 | 6.915 | 8.071 | 8.324 |
| overlap_min_pct | band_overlap, at least 5% | 32.4 | 18.2 | 52.2 | 8.9 | 20.3 | 22.4 |
| gain_spread_max_pct | plan, within 15% | **40.3** | **26.0** | **29.8** | **32.9** | **27.7** | **29.6** |
| kvco_ghz_per_v at 5 GHz | plan, about 2.5 GHz/V | **7.35** | **4.32** | **7.92** | **3.15** | **4.66** | **4.13** |
| ring_power_mw at 5 GHz | plan, 3 mW | **0.45** | **0.81** | **0.79** | **0.60** | **0.92** | **1.09** |
| sim_cpu_min | | 2.53 | 1.39 | 3.77 | 1.58 | 1.14 | 1.06 |

The bottom of band 0 is highest with the fast process, 125 °C and the high supply, where the floor current of the V-to-I is largest (failure note Band 0 above 2.5 GHz at ff and 125 °C with the nominal or high supply). The least overlap is at ss_rc_low, where the slow, hot ring has the narrowest window, between band 0 and band 1, whose step Ce1 sets. The gain spread, the gain at 5 GHz and the ring power miss the plan at the crossings as they do at the sign-off corners (signoff/pending, ring-gain-spread and ring-power, and the gain trim for the gain).

### interp

Each cell gives 2.5 GHz / 5.0 GHz, with the load that N sets (ld 3 at N = 10, ld 0 at N = 20).

| Figure | Row or budget | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| step_min_ratio | fine_step_low, at least 0.8 | 0.801 / 0.833 | 0.903 / 0.948 | 0.941 / 0.873 | 0.945 / 0.932 |
| step_max_ratio | fine_step_high, at most 1.2 | **1.325 / 1.250** | 1.056 / 1.045 | 1.058 / 1.106 | 1.075 / 1.043 |
| slew_ps | plan, 1.2 to 1.5 phase spacings (60 to 75 ps / 30 to 37.5 ps) | **44.2 / 29.5** | **31.1 / 20.2** | **28.7 / 18.8** | **41.3 / 28.2** |
| code_error_lsb | | 1.14 / 0.40 | 0.53 / 0.63 | 0.55 / 0.34 | 0.59 / 0.59 |
| sim_cpu_min | | 2.87 / 1.63 | 2.97 / 1.53 | 2.74 / 1.44 | 2.71 / 1.42 |

These figures are the first-cut monitor's. It misses fine_step_high at ss_cold at both frequencies. The edge at the arbiter inputs is shorter than planned at every crossing (0.57 to 1.18 phase spacings), as at the sign-off corners (signoff/pending, monitor-edge), and at ff_hot and ff_rc_high the steps pass with the shortest edges, so the edge alone does not decide the steps.

The monitor was then redesigned for mismatch (doc/monitor.md), with a capacitive interpolator and a bus load that the logic chooses from the band and N. Rerun at ss_cold, it gives fine steps of 0.843 to 1.116 at 2.5 GHz and 0.888 to 1.127 at 5.0 GHz (bench interp, schematic, load from the band that the search finds), so that case is mended, and the rows fine_step_cold_low and fine_step_cold_high keep it in CI. The redesigned monitor has not been rerun at ff_hot, ff_rc_high and ss_rc_low.

### divider

The bench divides at 5 GHz and at a fixed top frequency for the corner's name (7.5 GHz for ss and 12 GHz for ff), at N = 8, 10, 15, 20 and 31, and at 2.5 GHz with N = 10. The plan asks the first cell to toggle at 1.2 times the ring's highest frequency at the same crossing, which is taken from the vco table above. The divider runs were made in the first round of crossings and were not repeated.

| Figure | Row or budget | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| count_errors | plan, none | 0 | 0 | 0 | 0 |
| fmax_ok_ghz | plan, 1.2 × fmax_ghz | 7.5 (7.17 asked) | 12 (9.36 asked) | 12 (7.32 asked) | **7.5 (8.30 asked)** |
| delay_ps at 5 GHz, N = 20 | | 31.1 | 27.1 | 21.5 | 36.0 |
| power_mw at 5 GHz, N = 20 | plan, 2 mW | 0.016 | 0.025 | 0.026 | 0.019 |
| sim_cpu_min | | 4.07 | 3.75 | 4.70 | 3.66 |

### pump

The pump bench feeds the pump's bias input from an ideal 10 µA source, not from the bias cell, so its currents do not follow the bias spread shown under bias.

| Figure | Row or budget | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| i_up_mid_ua, i_dn_mid_ua (trim 8) | plan, about 85 µA | 79.7, 79.8 | 86.2, 86.1 | 87.2, 87.2 | 77.4, 77.6 |
| mismatch_max_pct over the window | plan, within 10% | 2.46 | 0.09 | 1.02 | 7.36 |
| reset_ps | plan, 30 to 45 ps | **53.9** | 44.4 | 33.2 | **63.0** |
| charge_ratio_10_30 | 0.333 without a dead zone | 0.334 | 0.335 | 0.333 | 0.335 |
| sign_ok | 1 | 1 | 1 | 1 | 1 |
| leak_na | plan, below 50 nA | 0.01 | 0.38 | 0.04 | 0.23 |
| sim_cpu_min | | 2.28 | 2.18 | 2.17 | 2.06 |

### bias

| Figure | Row or budget | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| ib_ua | design, 10 µA (10.1 to 10.8 at the corners) | 6.50 | 15.89 | 5.89 | 13.75 |
| v_mid | VDD/2 | 0.3324 | 0.3326 | 0.3665 | 0.3335 |
| v_step_mv (V_hi − V_lo) | | 77.8 | 124.6 | 74.3 | 104.0 |
| leak_na | plan, below 50 nA | 0.11 | 10.7 | 0.18 | 6.93 |
| startup_ns | | 0.36 | 0.21 | 0.20 | 0.23 |
| precharge_ns | plan, 100 ns | **618** | **273** | **614** | **286** |
| sim_cpu_min | | 0.22 | 0.22 | 0.19 | 0.18 |

The bias cell starts and holds its levels at 0.665 V at both −40 °C and 125 °C, as the plan asks. The ff_rc_high column is from a rerun after the restart decks were moved to gear (see below). I_b spreads from 5.89 µA at ff_rc_high to 15.89 µA at ff_hot (2.7 : 1), and V_hi − V_lo with it. The gain trim cancels I_b in the loop gain, so the spread moves the chosen trim code instead, on top of the ring's gain spread, and the model bench must show that the code stays within 1 to 15 at these crossings too.

## Drift of a frozen band

The band search runs once, at start-up, at whatever temperature and supply the die has then, and the loop must then hold lock while both drift to the other end of their ranges. The drift bench (`clamon/bench_drift.py` with the decks `benches/drift.spice` and `benches/drift_bias.spice`) checks that on the ring with its loads, as bench vco builds it, and runs in CI at every corner under the project's row drift_reach.

The bench keeps the corner's process and passives and sets the temperature and supply of each extreme in its own deck, after the corner's header: cold is −40 °C and 0.735 V, hot is 125 °C and 0.665 V. Every ring run fails unless its log reports the extreme's temperature (ngspice's "Doing analysis at TEMP" line) and its data show the extreme's supply on the ring. For N = 20 and N = 10 the bench then does this in both directions:

1. It searches the bands at one extreme with the ring at V_mid (VDD/2), as the logic's band search does, and closes on the two adjacent bands whose frequencies hold the target N × 250 MHz.
2. Every band within half the band step and one count of the counter (1/64 of the target) of the target can be chosen, so one or both of them are kept.
3. It runs each kept band at the other extreme at both edges of the control window (0.15 V and VDD − 0.15 V). The margin is the smaller of f_top/target − 1 and 1 − f_bottom/target, in percent.

drift.margin_pct is the smallest margin over both directions, both N and every kept band, and drift_reach requires it to be at least 0.

| Process | N = 20, chosen cold | N = 20, chosen hot | N = 10, chosen cold | N = 10, chosen hot | drift.margin_pct | sim_cpu_min |
|---|---|---|---|---|---|---|
| tt | band 13: 12.83% | bands 12, 13: 17.96% | band 4: 10.58% | band 3: 20.58% | 10.58 | 0.74 |
| ss | band 15: 11.42% | bands 14, 15: 18.87% | bands 7, 8: 7.13% | band 7: 25.21% | 7.13 | 1.05 |
| ff | band 10: 12.00% | band 9: 19.78% | band 0: 10.07% | band 0: 24.83% | 10.07 | 0.93 |

Each entry gives the bands the search can end on and the smallest margin among them (bench drift, schematic, signoff sim on 27f4add, with the V-to-I's floor resistor at 3.45 kΩ). At tt and ff the tightest case is the band chosen cold for N = 10 and held hot, whose hot window starts 10.6% and 10.1% under the target (band 0 at ff starts at 2.248 GHz). At ss it is band 8 chosen cold for N = 10, whose hot window starts at 2.322 GHz, 7.1% under it. The ring moves little between the extremes at V_mid, but the window narrows hot from both ends, because the V-to-I runs faster hot at low control. Band 0 failed this row at ff (−1.74%) until its element Ce1 was raised, and with R0 at 3 kΩ the row read 2.01% at ff.

A corner takes 15 to 23 ring runs of 2 to 5 ns with 4 ps steps (2 ps at ff), which took 0.7 to 2.4 CPU-minutes a corner in the runs recorded here.

## What failed

Two rows failed at a crossing, one of them twice, and one bench stopped. All four are mended.

| Run | Failure | Figure | Note | Kept as |
|---|---|---|---|---|
| vco at ff_hot | range_low missed | 2.544 GHz against at most 2.5 GHz with the first-cut Ce1 of 1.671 fF | doc/failures/ring-range-fast-hot.md | mended with a larger Ce1, kept by row drift_reach at ff |
| vco at ff, 125 °C, 0.70 and 0.735 V | range_low missed | 2.521 and 2.586 GHz against at most 2.5 GHz with R0 at 3 kΩ | doc/failures/ring-floor-fast-hot-supply.md | mended with R0 at 3.45 kΩ (2.304 and 2.354 GHz), kept by row range_low_fast_hot |
| interp at ss_cold | fine_step_high missed | 1.325 at 2.5 GHz and 1.250 at 5 GHz against at most 1.2 | doc/failures/monitor-edge-slow-cold.md | mended by the redesigned monitor (1.116 and 1.127), kept by rows fine_step_cold_low and fine_step_cold_high |
| bias at ff_rc_high | restart check stopped the bench | I_b alternated 5.50 and 6.27 µA around 5.889 µA from step to step with trap | doc/failures/bias-restart-trap-ringing.md | mended, the restart decks use gear |

The slowest band stays in CI through row range_low_fast_hot, which runs bench vco at ff and 125 °C with 0.70 and 0.735 V, and through the drift row, which holds a band chosen cold at 125 °C and 0.665 V. R0 sets the floor current that band 0 runs on at the bottom of the window, and Ce1 sets the step between band 0 and band 1, whose overlap at ss_rc_low is the least of the ring (8.9% against at least 5%). Rerun vco at ss_rc_low and at ff, 125 °C, 0.735 V after a change to either. The monitor's case reruns bench interp at the ss corner and −40 °C in CI (`at = { fout_ghz = [2.5, 5.0], temp = -40 }`). The bias failure was in the bench and not in the cell, because the bias nodes sat at their operating point. With the restart decks on gear, I_b settles in 0.04 ns after the supply ramp and 0.11 ns from the zero-current state at ff_rc_high.

The plan budgets missed at the crossings are missed at the sign-off corners too and are listed in signoff/pending: the detector reset (53.9 ps at ss_cold and 63.0 ps at ss_rc_low against 45 ps), the precharge time, the ring's gain spread and the monitor's edge.

## Blocks not rerun

The vco figures are of the ring as it is now. The interp, divider, pump and bias figures predate the scaled ring and the floor resistor of 3.45 kΩ, and those benches were not run at ff and 125 °C with 0.70 or 0.735 V. The divider's top frequency at ss is fixed at 7.5 GHz, below the 8.30 GHz that the plan asks at ss_rc_low with the current ring.
