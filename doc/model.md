# Loop model

The model bench (`python -m clamon model`, bench `model` of signoff/clamon.toml) judges the loop's cold start, bandwidth and phase margin at each corner. It first measures the blocks on transistors at its own corner, through the corner's header and the schematic netlists, and collects them in a `clamon.figures.BlockFigures`. It then runs the RTL sequencer in Icarus through cocotb around the sampled plant of those figures (`clamon.logic_sim.run_calibration`), one cold start for every N from 10 to 20. The loop at each N's lock point gives that N's crossover and phase margin.

## Block figures

Every figure is measured at the bench's own corner. None is read from another bench's run.

| Figure | Measurement |
|---|---|
| Pump up and down currents, trim 1 to 15 | One transient that steps the trim code and vctrl over the control grid (benches/model_pump.spice), averaged over the last 2 ns of each hold, at a 400 ps maximum step with forced 50 ps points over the first 1 ns of each code (doc/failures/model-pump-step.md). One pump with its own bias cell has down held on, and the up table is taken equal to it, because between pulses the pump's amplifier sets the up current equal to the down current on the dump node (failure note Up current read with both switches held on). The presets stay on vctrl in loop mode with the ring's V-to-I as their load. A DC sweep fails at ff (doc/failures/model-pump-sweep.md). |
| Ring frequency, 16 bands | `clamon.tuning.sweep` over the control grid, with the ring's phase buffers, output buffer and divider input cell as loads |
| Control grid | 7 points in equal steps from 0.15 V to VDD − 0.15 V |
| V_lo, V_mid, V_hi | `clamon.bias.levels` (benches/bias_levels.spice), a DC sweep of the four select codes |
| Precharge time | bias start (`clamon.bias.startup`, benches/bias_startup.spice) plus the precharge of vctrl from either rail to within 5 mV of V_mid (`clamon.bias.precharge`, benches/bias_precharge.spice), with the filter cell on vctrl and the ring's V-to-I cell on vc |
| Divider delay | ring edge to divided edge at 5 GHz and N = 20 (`clamon.blocks.divider_delay`) |
| Filter | R = 5 kΩ × res_scale, C1 = 17 pF × cap_scale, C2 = 0.57 pF × cap_scale, ideal |

A run that fails, stops short or misses the control grid raises, and `BlockFigures` refuses a table of the wrong shape, a value that is not finite, a current or frequency that is not positive and presets out of order. The bench then exits non-zero and every row of the bench fails. The figures are kept in the run folder as figures.json, before the logic runs.

## Loop at lock

For each N the sequencer returns the found band, the trim code and the plant's vctrl at lock (v_lock). The ring gain Kvco is the local slope of that band's table at v_lock (`BlockFigures.slope`), not a gain read near V_mid, because the lock point can sit 0.15 V away from V_mid. Icp is the mean of the up and down currents at the chosen code and v_lock. The crossover and phase margin come from `clamon.model.crossover`, the continuous-time open loop Icp·Z(s)·Kvco/(N·s).

The sampling delay is included. The sampled detector is taken as a delay of half a reference period, exp(−sT/2), which leaves the crossover f_c unchanged and lowers the margin by 180·f_c/f_ref degrees (6.5° at 9 MHz). The printed margin (`pm_min_deg`) has the delay in it, and each N's progress line also gives the margin without it.

## Figures

| Figure | Meaning | Row |
|---|---|---|
| `model.lock_time_us` | cold start to the locked flag, precharge, band search and trim included, worst N | lock_time, at most 4.0 µs |
| `model.bw_min_mhz` | lowest crossover after trim over N = 10 to 20 | bandwidth_low, at least 6 MHz |
| `model.bw_max_mhz` | highest crossover after trim over N = 10 to 20 | bandwidth_high, at most 12 MHz |
| `model.pm_min_deg` | lowest phase margin after trim over N = 10 to 20, sampling delay included | phase_margin, at least 55° |
| `model.failed_n` | number of N that did not lock | none |

An N whose calibration ends in cal_fail, or that does not lock, has no loop to judge. It is never skipped. The bench then prints lock_time_us = 1000, bw_min_mhz = 0, bw_max_mhz = 1000 and pm_min_deg = 0, so every row fails, and the progress line names the N.

The run folder also holds model.csv, one line per N, and the logic's own logs under logic/.

## Results

The figures below come from the CI run of the whole sign-off (`signoff run`, bench model at each corner, schematic netlists), made before the bias, trim legs and presets were degenerated (doc/pump-mismatch.md gives the later runs). Kvco is the local slope at the lock point and Icp the mean of up and down there. The margin includes the sampling delay. The lock time is the sequencer's, from enable to the locked flag, on the sampled plant.

| Corner | lock_time_us | bw_min_mhz | bw_max_mhz | pm_min_deg | Precharge (ns) | Divider delay (ps) | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| tt | 2.664 | 8.96 | 9.34 | 62.7 | 432.5 | 28.7 | 3.22 |
| ss | 3.192 | 7.57 | 9.08 | 62.5 | 618.0 | 36.9 | 3.39 |
| ff | 2.664 | 7.98 | 9.69 | 59.1 | 278.4 | 21.9 | 4.14 |

Every row is met at the three corners. The precharge time includes the bias start (0.2 to 0.3 ns).

### tt (bench model, schematic, CI run)

| N | Band | Trim | vc at lock (V) | Kvco (GHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) | Lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 10 | 3 | 4 | 0.351 | 2.68 | 44.2 | 9.18 | 62.8 | 2.38 |
| 11 | 4 | 4 | 0.377 | 2.86 | 44.3 | 8.96 | 62.9 | 2.65 |
| 12 | 6 | 4 | 0.331 | 3.28 | 44.1 | 9.34 | 62.8 | 2.66 |
| 13 | 7 | 4 | 0.343 | 3.50 | 44.1 | 9.22 | 62.8 | 2.38 |
| 14 | 8 | 4 | 0.350 | 3.72 | 44.2 | 9.12 | 62.9 | 2.38 |
| 15 | 9 | 4 | 0.353 | 3.97 | 44.2 | 9.08 | 62.9 | 2.38 |
| 16 | 10 | 4 | 0.352 | 4.23 | 44.2 | 9.07 | 62.9 | 2.66 |
| 17 | 11 | 4 | 0.348 | 4.51 | 44.2 | 9.10 | 62.9 | 2.38 |
| 18 | 12 | 4 | 0.342 | 4.79 | 44.1 | 9.13 | 62.9 | 2.66 |
| 19 | 13 | 4 | 0.334 | 5.09 | 44.1 | 9.16 | 62.8 | 2.38 |
| 20 | 14 | 4 | 0.324 | 5.39 | 44.0 | 9.20 | 62.8 | 2.66 |

### ss (bench model, schematic, CI run)

| N | Band | Trim | vc at lock (V) | Kvco (GHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) | Lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 10 | 7 | 4 | 0.311 | 2.05 | 42.9 | 8.06 | 63.7 | 2.65 |
| 11 | 8 | 4 | 0.333 | 2.14 | 43.1 | 7.72 | 64.0 | 2.65 |
| 12 | 9 | 4 | 0.345 | 2.32 | 43.2 | 7.69 | 64.0 | 2.93 |
| 13 | 10 | 4 | 0.347 | 2.50 | 43.2 | 7.63 | 64.0 | 2.38 |
| 14 | 11 | 4 | 0.342 | 2.69 | 43.2 | 7.64 | 64.0 | 2.65 |
| 15 | 12 | 4 | 0.330 | 2.99 | 43.1 | 7.88 | 63.8 | 2.66 |
| 16 | 13 | 4 | 0.314 | 3.22 | 42.9 | 7.92 | 63.8 | 2.65 |
| 17 | 14 | 4 | 0.293 | 3.46 | 42.7 | 7.97 | 63.7 | 3.19 |
| 18 | 14 | 5 | 0.366 | 3.35 | 53.1 | 9.01 | 62.6 | 2.65 |
| 19 | 15 | 5 | 0.336 | 3.59 | 52.8 | 9.08 | 62.5 | 2.65 |
| 20 | 15 | 5 | 0.407 | 3.08 | 53.3 | 7.57 | 64.1 | 2.92 |

### ff (bench model, schematic, CI run)

| N | Band | Trim | vc at lock (V) | Kvco (GHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) | Lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 10 | 0 | 3 | 0.305 | 3.41 | 35.8 | 7.99 | 59.1 | 2.66 |
| 11 | 0 | 4 | 0.378 | 3.44 | 47.9 | 9.59 | 60.1 | 2.66 |
| 12 | 1 | 4 | 0.355 | 3.80 | 47.7 | 9.67 | 60.1 | 2.66 |
| 13 | 2 | 4 | 0.372 | 4.06 | 47.8 | 9.56 | 60.0 | 2.66 |
| 14 | 3 | 4 | 0.385 | 4.29 | 47.9 | 9.41 | 60.0 | 2.66 |
| 15 | 5 | 4 | 0.349 | 4.77 | 47.6 | 9.69 | 60.1 | 2.38 |
| 16 | 6 | 4 | 0.356 | 5.03 | 47.7 | 9.61 | 60.1 | 2.66 |
| 17 | 7 | 4 | 0.362 | 5.31 | 47.8 | 9.55 | 60.0 | 2.38 |
| 18 | 8 | 4 | 0.365 | 5.59 | 47.8 | 9.51 | 60.0 | 2.66 |
| 19 | 9 | 4 | 0.367 | 5.88 | 47.8 | 9.48 | 60.0 | 2.38 |
| 20 | 10 | 4 | 0.367 | 6.17 | 47.8 | 9.46 | 60.0 | 2.66 |

### Margins

The gain trim's code sits at 3 to 5, where one code step moves the crossover by 20 to 33%. The crossover therefore stays within 7.4 to 9.9 MHz, but a code one step low or high is not far from a limit. Computed with the model from the figures of the bench's development runs at each corner (made before band 0's element was enlarged, which moved the ff lock points of N = 10 and 11, both in band 0), one code low gives 6.75 MHz at tt (N = 20), 5.94 MHz at ss (N = 14) and 5.34 MHz with a 54.1° margin at ff (N = 10). One code high gives 12.06 MHz at ff (N = 11). The trim formula round(G·N/D) with G = 1692/4096, applied to each run's figures, gives the sequencer's code at every N and corner.

Half the pump unit with twice G puts the code at 7 to 10. Computed the same way, the crossover then spans 8.00 to 8.88 MHz at tt, 6.48 to 7.71 MHz at ss and 8.28 to 9.28 MHz at ff, with the lowest margin 59.3° at ff. That narrows the spread at tt and ff but lowers the ss minimum, so the model gives no reason to change the pump unit while every row is met.

## Mismatch

The bench also measures 20 mismatch copies of bias, pump and presets at its corner and prints the crossover and margin over every N and copy, after the trim each copy's presets give (`model.bw_min_mismatch_mhz`, `model.bw_max_mismatch_mhz`, `model.pm_min_mismatch_deg`, `model.clamped_copies`). doc/pump-mismatch.md describes the measurement and gives its figures. Its 20-copy legs run takes 1 to 1.5 minutes a corner (see CPU time below).

## Planted fault

The [[fault]] entry tests/faults/pump_mirror_fins.patch draws every leg of the pump's trim mirror at twice its weight: its three devices get twice their fins, 20 a unit of trim weight in place of 10, and its degeneration resistor half its value. The gain trim reads only the ring, so it keeps its code, and the pump current at code 4 rises 1.9 times (87.3 against 45.4 µA at V_mid, tt). signoff plants it in a copy of the project, rebuilds the netlists and reruns bench model at every corner, and bandwidth_high fails at each.

| Corner | bw_max_mhz with the fault | Run |
|---|---|---|
| tt | 17.60 | `signoff sim` of bench model on a patched copy |
| ss | 15.11 | `signoff sim` of bench model on a patched copy |
| ff | 17.79 | `signoff sim` of bench model on a patched copy |

## CPU time

Most of a run goes to the ring sweep and to the Icarus runs of the logic, and this bench sets neither. The sweep's step and run length are those of `clamon.tuning`, and at ff its first run collapses at 4 ps, so every control point runs at 2 ps. The bench's own decks were cut in these ways:

| Run | Change | Why the figures hold |
|---|---|---|
| Legs run, 20 copies | KLU, forced points every 200 ps in place of 50 ps over the first 8 ns, first hold 15 ns in place of 30 ns | With KLU and the sparser points every leg current and preset stayed within 1e-6 at ff. Every copy's current was within 0.2% of its settled value 5.1 ns after the supply ramp at tt (2.9 ns at ss, 2.2 ns at ff). |
| Stepped pump run | holds of 12, 10 and 5 ns in place of 30, 24 and 14 ns at the start, after a code change and after a control step | Every current was within 0.1% of its final value 4.9, 4.2 and 0.3 ns into those holds at tt, ss and ff, and the table moved by at most 0.017% at ss. |

The forced points after each code change and the maximum steps are unchanged, because sparser points there collapsed at ff (failure note Model bench: sparser steps in the mismatch legs run). At tt the legs run fell from 1542 to 930 time points and the pump run from 6157 to 3552.

The table gives the wall time of each part at tt from the file times of two `signoff sim` runs of bench model, one on the commit before the change in a second checkout and one after it, made within the same hour on the shared machine.

| Part | Before (s) | After (s) |
|---|---|---|
| Stepped pump run | 19 | 10 |
| Presets, bias start, precharge, divider | 28 | 23 |
| Ring sweep (7 runs of `clamon.tuning.sweep`) | 219 | 224 |
| Icarus runs, N = 10 to 20 | 93 | 55 |
| Legs run, seed-free copy | 6 | 3 |
| Legs run, 20 copies | 154 | 82 |

The ring sweep and the Icarus runs did not change, so their times show the machine's load.

| Corner | sim_cpu_min before | sim_cpu_min after |
|---|---|---|
| tt | 8.20 | 6.55 |
| ss | 8.11 | 6.85 |
| ff | 10.34 | 7.41 |

The run after the change at ff shared the machine with less than the run before it, and its unchanged ring sweep took 298 s against 402 s. A run of the same change without the shorter pump holds, made beside the run before, took 9.55 CPU-minutes at ff, with the 20-copy legs run at 90 s against 140 s.

Every figure that the bench prints was the same before and after at tt, ss and ff, as was every line of model.csv but two pump currents (45.46 against 45.47 µA at N = 19, tt, and 44.11 against 44.10 µA at N = 11, ff). In model_mismatch.csv every copy kept its trim, and the crossovers moved by at most 0.009 MHz and the margins by 0.01°.

With the planted pump fault, `signoff sim` of bench model at tt on a patched copy of the change gave bw_max_mhz = 17.74 MHz in 7.00 CPU-minutes, so bandwidth_high_typical still catches it.

## Block figures for the logic bench

The logic bench runs on the planned tt figures of tests/cases/blocks_tt.json, which clamon/planned.py writes. `make tt-figures` runs the model bench at tt through `signoff sim` and writes its measured block figures to build/blocks_tt_measured.json with `python -m clamon.bench_model export`, so that you can set the two side by side. The copy is made whenever the measurement finished, even where a row of that run fails.
