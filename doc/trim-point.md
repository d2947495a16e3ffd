# Calibrated operating point

The settling run (bench settle) and the transistor run (bench loop) drive the pump at the band and trim code that the calibration logic reaches at N = 20. Each bench reads V_lo, V_mid and V_hi from a DC sweep of the presets cell (`clamon.bias.levels`, about 1 s of simulator CPU), and then `clamon.bands.calibrate` runs the logic's steps on the bench's own ring:

1. The band search of rtl/band_search.sv runs on the divided-clock count floor(64·f/(N·f_ref)) of the ring at V_mid, one run for each band that the search visits.
2. The ring is measured at V_lo and V_hi in the band found.
3. The trim code is floor((G·N + D)/(2·D)), with D the difference of the two frequencies in units of f_ref/2048 and G read from `GAIN_Q12` in rtl/gain_trim.sv.

A clamped code fails the bench, because the logic ends such a calibration in its fail state. Bench loop measures the ring on its reduced deck (ring, phase buffers, divider and the monitor's first stages, 2 ps steps). Bench settle measures it on its own ring deck and takes V_lo and V_hi from runs at those voltages, not from its quadratic fit. The settling run now starts from V_mid, as the logic's precharge leaves it, in place of VDD/2 (1.1, 1.4 and 0.6 mV apart at tt, ss and ff).

## Band and code

Since the V-to-I's floor resistor R0 went from 3 to 3.45 kΩ (doc/failures/ring-floor-fast-hot-supply.md), both benches find band 13, 15 and 10 with codes 3, 5 and 3 at tt, ss and ff, at 34.4, 43.1 and 44.1 µA (bench settle, signoff sim on 27f4add), and their rows there are those of the datasheet's Results tables. The tables of this note are of the ring with R0 at 3 kΩ.

Both benches found the same band and code at every corner, and their ring frequencies agree within 0.04%. The figures below are from bench loop's reduced deck, and the pump currents are the mean of up and down from `clamon.blocks.pump_state` at the run's control voltage (bench loop, schematic).

| Corner | V_lo, V_mid, V_hi (V) | Band | f(V_lo) (GHz) | f(V_mid) (GHz) | f(V_hi) (GHz) | Code | Icp at the code (µA) | Icp at code 8 (µA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3018, 0.3511, 0.4024 | 12 | 4.7757 | 5.0403 | 5.3149 | 4 | 45.39 | 87.26 |
| ss | 0.2900, 0.3339, 0.3804 | 14 | 4.8633 | 5.0385 | 5.2199 | 6 | 50.88 | 65.22 |
| ff | 0.3167, 0.3681, 0.4208 | 9 | 4.7942 | 5.1221 | 5.4585 | 3 | 44.03 | 112.77 |

The code 8 currents were measured with the same `pump_state` deck at the control voltage of each bench loop run above (0.3443, 0.3255 and 0.3495 V), outside the benches. The calibrated loop runs with 52%, 78% and 39% of the pump current at code 8 at tt, ss and ff.

## Rows before and after

The code 8 column is the CI run of a clean clone of 5520dff (whole `signoff run`, schematic). The calibrated column is one `signoff sim signoff/clamon.toml BENCH --corner tt,ss,ff -j 3` for each bench at commit 445d1cb (schematic), with the three corners side by side. Every row is met at every corner.

| Row | Bench | Limit | tt, code 8 | tt, code 4 | ss, code 8 | ss, code 6 | ff, code 8 | ff, code 3 |
|---|---|---|---|---|---|---|---|---|
| `static_phase_error` (ps) | settle | ≤ 20 | 3.042 | 4.097 | 4.441 | 4.330 | 1.726 | 4.910 |
| `lock_start` (ps) | settle | ≥ 100 | 194.0 | 195.6 | 192.4 | 193.2 | 194.4 | 196.9 |
| `lock_held` (ps) | settle | ≤ 25 | 3.587 | 4.639 | 4.875 | 4.782 | 2.461 | 4.997 |
| `reference_spur` (dBc) | settle | ≤ −35 | −64.80 | −71.55 | −70.41 | −72.83 | −60.81 | −91.55 |
| `model_agreement_settling` (%) | settle | ≤ 20 | 2.435 | 2.916 | 3.217 | 3.348 | 4.291 | 4.960 |
| `power` (mW) | loop | ≤ 20, tt | 1.314 | 1.206 |  | 0.913 |  | 1.683 |
| `monitor_accuracy` (LSB) | loop | ≤ 2 | 0.4951 | 0.4795 | 0.4668 | 0.5081 | 0.7172 | 0.7219 |
| `lock_count` | loop | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `lock_correction` (ps) | loop | ≥ 5 | 115.4 | 122.2 | 122.0 | 120.7 | 111.2 | 126.9 |
| `model_agreement` (%) | loop | ≤ 20 | 8.832 | 9.393 | 11.08 | 10.32 | 7.295 | 9.094 |
| `loop_start` (ppm) | loop | ≤ 300 | 0.2105 | 0.5538 | 0.8228 | 0.9727 | 114.0 | 52.66 |
| `sim_cpu_min` | settle |  | 3.3 | 4.8 | 4.4 | 6.3 | 4.2 | 12.3 |
| `sim_cpu_min` | loop |  | 11.7 | 15.6 | 11.4 | 14.9 | 11.4 | 16.0 |

The settling runs at the calibrated code last 103, 143 and 100 reference cycles at tt, ss and ff, and settle within 2 ps of their held mean from cycle 76, 110 and 46. At ff the model had settled by cycle 47 of a 67-cycle run, one cycle ahead of the run, so the bench ran again 1.5 times as long, and both attempts first collapsed at the coarse pacer and completed at the fine one. That is most of the 12.3 CPU-minutes at ff. The calibrated loop runs spent 15 to 16 CPU-minutes with the three corners side by side on a shared machine, against 11.4 to 11.7 in the CI run. Their calibration adds the preset sweep and the runs at V_lo and V_hi on the reduced deck, and the whole-IP runs are as long as before. Bench loop at tt read 11.7 CPU-minutes in a clean-clone sign-off alone on the machine and 18.8 in the same sign-off with three extra simulations beside it, so take the budget from a CI run.

The spur at ff fell to −91.55 dBc because the reference-rate ripple on vc is 2.2 µV there, against 26.5 µV at tt and 31.6 µV at ss. At tt and ss vctrl ramps up by 80 to 100 µV through each reference cycle and is pulled back at the detector edge, which is the tone the spur measures. At ff (−40 °C) it stays flat between detector edges.

## With the pump of attempt 4 and the detector of attempt 5

The pump now matches up to down on its output devices and the detector's overlap follows the pump (doc/pump-mismatch.md), and `pump_state` returns the down current, which the pump sets the up current equal to. Both benches find the same band and code as above. The figures come from `signoff sim` of each bench at tt, ss and ff on the merged tree of 48326c3 (schematic), run beside other simulations, so the CPU times read high. Every row is met at every corner.

| Row | Bench | tt, code 4 | ss, code 6 | ff, code 3 |
|---|---|---|---|---|
| `static_phase_error` (ps) | settle | 0.937 | 1.181 | 2.743 |
| `lock_held` (ps) | settle | 1.618 | 1.623 | 3.308 |
| `reference_spur` (dBc) | settle | −71.13 | −72.85 | −66.97 |
| `model_agreement_settling` (%) | settle | 2.724 | 1.428 | 4.143 |
| `power` (mW) | loop | 1.167 | 0.870 | 1.642 |
| `monitor_accuracy` (LSB) | loop | 0.702 | 0.554 | 0.676 |
| `lock_count` | loop | 0 | 0 | 0 |
| `lock_correction` (ps) | loop | 120.8 | 118.1 | 123.8 |
| `model_agreement` (%) | loop | 5.568 | 7.013 | 4.800 |
| `loop_start` (ppm) | loop | 242.8 | 0.074 | 30.4 |
| `sim_cpu_min` | settle | 5.1 | 6.3 | 7.4 |
| `sim_cpu_min` | loop | 14.3 | 14.4 | 15.3 |

The start residue at tt, 242.8 ppm, lies inside the 250 ppm that the whole-IP check accepts and the 300 ppm of row loop_start. The check stopped at its first run there, which started from the pump state of the new pump, where the earlier pump's state had taken it to 0.55 ppm on a second run.
