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
| Pump charge against pulse width | The width run of `clamon.pump.width_run` at the code that the calibration's arithmetic gives at N = 20 on the bench's own ring table, kept as pump_width.csv (see Pump charge during acquisition) |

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
| `model.q_ratio_max_up`, `model.q_ratio_min_up` | largest and smallest charge of an up pulse over its linear charge, 30 ps to 3 ns | none |
| `model.q_ratio_max_dn`, `model.q_ratio_min_dn` | the same for down pulses | none |
| `model.linear_up_ns`, `model.linear_dn_ns` | widest pulse up to which every narrower one stays within 10% of its linear charge | none |
| `model.i_up_linear_ua`, `model.i_dn_linear_ua` | linear current of each side, from its 30 ps pulse | none |
| `model.curve_trim` | trim code of the width run | none |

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

## Pump charge during acquisition

During frequency acquisition the detector gives pulses of several ns, far longer than the tens of ps at lock. Long up pulses make the pump deliver well above its linear charge I·t (failure note Up charge runs away in long up pulses), so the model bench measures the pump's charge against pulse width at its own corner and the plant gives each detector pulse the charge of that curve. Bench pump runs the same measurement and prints the same figures, so that you can read the curve at each corner without running the logic.

### Width run

`clamon.pump.width_run` builds the run for both benches. The cp instance is written by `clamon.pump.cp_instance`, which bench pump's other runs use too.

| Item | Setting |
|---|---|
| Blocks | Two reference buffers, detector, pump, bias cell, filter, and the presets in loop mode with the ring's V-to-I on vc, as in the IP |
| Trim code | The code that the calibration's arithmetic gives at N = 20. Bench pump takes it from the ring deck at the presets (`clamon.calibration.calibrated`), bench model from its own ring table (`clamon.bands.calibrate`). |
| Pulses | A reference edge every 4 ns, with fb 30, 100, 200, 300, 500 and 750 ps and 1, 1.5, 2, 2.5 and 3 ns late (up) or early (down). Each width gives one down pulse and then one up pulse, the widths rise, and every pulse has eight aligned cycles after it. The pulses start 40 ns after the supply ramp. |
| Charge | The pump's output current integrated over the pulse's cycle, less the charge of the aligned cycle before it. Cycles are split halfway across the quiet time between pulses. |
| Linear charge | Each side's 30 ps charge over 30 ps, times the width |
| Steps | 1 ps to 400 ps, with forced points every 5 ps from 10 ps before to 150 ps after each rising edge and every 50 ps through each pulse |

Every cycle has the detector's reset overlap on both switches, because both edges pass the detector. The run fails where the two aligned cycles before a pulse differ by more than 5% of the smaller 30 ps charge (the pump had not recovered), or where the charge of either side does not rise with the width.

Each pulse stands alone because a train of equal pulses does not give one charge for one width. In a first form of the run, with three pulses of each width a period apart, the pump's dump loop carried each pulse's state into the next, and at ff one 1 ns up pulse delivered nothing and the next 86 fC.

The forced points were checked on that first form at tt, trim 4, in a run of the width deck outside the bench. With a 50 ps maximum step and forced points every 10 ps through each pulse, every up charge moved by at most 2.0% and every down charge by at most 0.03%, for 1.5 times the CPU time.

### Curves

The figures come from bench pump at each corner (schematic, commit 885e1bb). Bench model's runs gave the same curves at every corner, because they measure the same deck at the same code. vctrl is the shunt node, so it moves by the pulse current times R while a pulse lasts.

| Corner | Trim | Linear up (µA) | Linear down (µA) | Largest up ratio | Up within 10% to | Smallest down ratio | Down within 10% to | vctrl over the run (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 46.0 | 45.7 | 1.990 at 2 ns | 0.5 ns | 0.986 at 3 ns | 3 ns | 0.218 to 0.640 |
| ss | 6 | 52.1 | 51.3 | 1.363 at 3 ns | 1 ns | 0.960 at 3 ns | 3 ns | 0.184 to 0.554 |
| ff | 3 | 44.5 | 44.4 | 2.718 at 1.5 ns | 0.2 ns | 0.986 at 3 ns | 3 ns | 0.258 to 0.692 |

Charge over linear charge at each width:

| Width (ns) | Up, tt | Up, ss | Up, ff | Down, tt | Down, ss | Down, ff |
|---|---|---|---|---|---|---|
| 0.1 | 0.996 | 0.984 | 1.013 | 0.998 | 0.992 | 1.001 |
| 0.2 | 1.010 | 0.984 | 1.051 | 0.999 | 0.993 | 1.005 |
| 0.3 | 1.032 | 0.990 | 1.116 | 1.001 | 0.993 | 1.008 |
| 0.5 | 1.098 | 1.008 | 1.333 | 1.002 | 0.990 | 1.008 |
| 0.75 | 1.233 | 1.048 | 1.796 | 1.004 | 0.991 | 1.006 |
| 1 | 1.419 | 1.100 | 2.356 | 1.003 | 0.991 | 1.001 |
| 1.5 | 1.820 | 1.217 | 2.718 | 0.998 | 0.986 | 0.994 |
| 2 | 1.990 | 1.313 | 2.547 | 0.993 | 0.979 | 0.990 |
| 2.5 | 1.963 | 1.360 | 2.350 | 0.989 | 0.969 | 0.987 |
| 3 | 1.871 | 1.363 | 2.187 | 0.986 | 0.960 | 0.986 |

### Plant

The block figures carry the curve as pump_widths, pump_charge_up and pump_charge_down (`BlockFigures`), and `BlockFigures` refuses a curve whose lists differ in length, whose widths do not rise or whose charges are not positive and rising. The plant (`clamon.plant.pulse_time`) turns the time that a pulse has lasted into the time over which the linear pump would deliver the same charge, and multiplies that by the table's current at the trim code and vctrl of the moment, in place of the pulse's own time. A pulse that spans several sub-steps or reference edges takes, in each, the part of the curve that it crosses.

| Pulse time | Charge |
|---|---|
| Up to the first width (30 ps) | Linear |
| Between two widths | Interpolated linearly in width |
| Beyond the widest pulse (3 ns) | Grows at the rate of the curve's last segment, because the detector can hold a side on over reference edges while it acquires |
| Negative or not finite | Fails |

The curve is measured at one code, and the plant gives every code the same shape at the table's current for that code. In the runs below the logic chose the curve's code at every N and corner (codes 4, 6 and 3 at tt, ss and ff, model.csv). Figures without a curve, such as the planned figures of the logic bench, keep the linear pump. tests/test_plant.py checks that a linear curve gives I·t within and beyond its widths, that a curve which halves above 1 ns gives less and then grows at its last rate, that up and down pulses each take their own side in both orders, and that a saturating curve moves vctrl less over six periods of acquisition.

### Lock time

The lock time is the logic's, from enable to the locked flag, around the plant of the bench's own figures. The run before is bench model on the parent commit (e39eab5) with the linear pump, and the run after is bench model with the curve (commit 885e1bb), both schematic and each at its corner.

| Corner | lock_time_us before (worst N) | lock_time_us after (worst N) | N whose lock time moved |
|---|---|---|---|
| tt | 2.928 (20) | 2.928 (17) | 10 and 17 up by 0.264 µs, 20 down by 0.264 µs |
| ss | 2.936 (20) | 2.936 (11, 13, 16, 20) | 11, 13 and 16 up by 0.264 µs, 12, 14 and 17 down by 0.264 µs |
| ff | 2.696 (10) | 2.696 (10) | none |

lock_time stays within its 4 µs at every corner. The lock detector judges lock over fixed windows, so a lock time moves in steps of about 0.26 µs, and the curve moved single N by one step either way. Two earlier forms of the curve, from pulse trains, gave 2.928 and 2.664 µs at tt and 2.936 µs at ss. The bandwidth, margin and mismatch figures come from the loop at lock and did not move.

### CPU time

| Bench and corner | sim_cpu_min before | sim_cpu_min after | Ratio to bench vco at tt, after |
|---|---|---|---|
| pump, tt | 1.08 | 3.50 | 3.1 |
| pump, ss | not run | 3.31 | 2.9 |
| pump, ff | not run | 3.39 | 3.0 |
| model, tt | 2.98 | 4.69 | 4.1 |
| model, ss | 3.30 | 4.45 | 3.9 |
| model, ff | 3.81 | 6.09 | 5.3 |

Bench vco at tt took 1.11 and 1.14 CPU-minutes in two runs made between these, on the same machine shared with other runs. Bench pump's figure before was 0.97 times bench vco and bench model's 2.7 times. The width run alone took 1.70 CPU-minutes at ff in a run of its deck outside the bench, and bench pump's calibration at N = 20 adds its ring runs. Bench pump now lists the ring's cells in signoff/clamon.toml for that calibration.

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
