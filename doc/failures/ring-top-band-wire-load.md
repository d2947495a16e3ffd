# Top band misses 5 GHz at ss with the ring's wire load doubled

## What failed

With the wire load of the ring cells and the fine interpolator doubled (cwire_ring = cwire_fine = 0.30 fF), bench vco at ss (schematic, run 0.30/vco-ss of make wire-study, sim_cpu_min 1.49) gave 4.307 GHz as the highest frequency of the highest band, against at least 5.0 GHz for range_high. The same bench at 0.15 fF (run 0.15/vco-ss, sim_cpu_min 1.58) gave 5.274 GHz, so the row's margin went from +0.274 GHz to −0.693 GHz. No band makes 5 GHz at ss, so the bench has no value for the gain and ring power at 5 GHz and exits 1, and signoff voids the run's rows.

The bottom of the range barely moved (1.210 to 1.205 GHz), and the least band overlap rose from 11.4% to 12.0%.

## Cause

In the highest band every band_cap switch is off, so the switch-side node of each of the 15 elements (b1 to b15) floats on each phase. That node's wire capacitor is then in series with its element, and because the elements (0.678 to 3.300 fF, 20% more at ss) are several times larger, nearly all of the wire capacitor appears on the phase. In the lowest band the switches ground those nodes and the wire capacitors carry no charge, which is why the bottom of the range holds.

The vco bench script was run once more at ss on a copy of the run's netlist in which band_cap kept 0.15 fF and only ring_stage had 0.30 fF (sim_cpu_min 1.37). It gave 5.189 GHz at the top, so the ring stage's own wire loads cost 1.6% and band_cap's floating nodes the other 17%.

## Fix

The band plan was kept (16 bands, the thermometer elements c1 to c15, the logic and its band search). Three ways to win back the top band were weighed:

- Scale the ring stage and every band element by one common factor. The ring's own capacitance and its current grow together, so a band keeps its frequency where only the ring's own capacitance counts, and the fixed loads (wire capacitors, phase buffer and tap inputs) weigh less. Power grows with the factor.
- Cut the parasitics of each floating node. Only the switch's drain junction can go, because every net keeps its wire load, and in series with an element of 0.8 to 4 fF the wire capacitor reaches the phase almost whole. A switch on the phase side would take the wire load off the phase but leave 15 drain junctions on it in every band, and an NMOS there passes only up to VDD − Vt, which changes every band's step. Neither was run.
- Fewer switched nodes (binary elements) change the band plan and were ruled out.

The first way was taken. The drive, mirror and keeper devices of ring_stage and every band element were scaled by the same factor, and the band switches went from 2 to 4 fins. The taps keep 4 fins, because they drive the same divider and output buffer as before. Two factors were run, all on the schematic.

| Attempt | Stage devices (drive and mirror / keeper) | Elements Ce1 to Ce15 | Switches |
|---|---|---|---|
| First cut | 24 / 8 fins | 3.300 to 0.678 fF | 2 fins |
| 1, factor 2 | 48 / 16 fins | 6.600 to 1.356 fF | 4 fins |
| 2, factor 1.75 (kept) | 42 / 14 fins | 5.775 to 1.187 fF | 4 fins |

| vco run | First cut | Attempt 1 | Attempt 2 | sim_cpu_min of attempt 2 |
|---|---|---|---|---|
| ss, 0.30 fF: range_high | 4.307 GHz | 5.531 GHz | 5.279 GHz | 2.05 |
| ss, 0.15 fF: range_high | 5.274 GHz | 6.396 GHz | 6.165 GHz | 2.01 |
| ss, 0.15 fF: range_low / band_overlap | 1.210 GHz / 11.4% | 1.233 GHz / 10.9% | 1.223 GHz / 10.7% | |
| ff, 0.15 fF: range_low / range_high / band_overlap | 2.118 / 7.756 GHz / 34.2% | 2.173 / 9.153 GHz / 33.7% | 2.158 / 8.868 GHz / 33.5% | 2.39 |
| tt, 0.15 fF: range_low / range_high / band_overlap | 1.561 / 6.418 GHz / 23.9% | | 1.582 / 7.427 GHz / 23.2% | 2.01 |

Attempt 1 (sim_cpu_min 2.53, 2.49 and 3.46 for its three runs) left 10.6% of margin at ss with the doubled load, more than needed. Its top band at ss and 0.15 fF (6.396 GHz) asks the divider's first cell for 7.68 GHz, 1.2 times that, while bench divider checks 7.5 GHz at ss. Attempt 2 leaves 5.6% of margin at ss with the doubled load, and asks 7.40 GHz of the divider at ss.

Fitted to the first cut and attempt 1 at ss, 1/f = A + F/k (k the factor) predicts attempt 2 within 0.7% at both loads. At k = 1 it puts the fixed part F at 44% of the top band's load with 0.30 fF of wire load and 35% with 0.15 fF. Only about half of the 0.15 fF share is wire, so the phase buffer and tap inputs count too.

Attempt 2 at every corner and load (schematic, bench vco, then drift, model, jitter and interp on the same cells):

| Run | Figures | sim_cpu_min |
|---|---|---|
| vco tt, 0.30 fF | range_low 1.578 GHz, range_high 6.458 GHz, band_overlap 23.5% | 1.51 |
| vco ff, 0.30 fF | range_low 2.152 GHz, range_high 7.831 GHz, band_overlap 33.8% | 1.39 |
| drift tt / ss / ff, 0.15 fF | drift_reach 8.95% / 9.69% / 1.90% (first cut 8.80 / 5.23 / 3.76) | 2.26 / 1.56 / 2.23 |
| model tt | lock_time 2.93 µs, bandwidth 9.02 to 9.67 MHz, phase_margin 62.6°, and over mismatch copies 4.15 to 12.84 MHz and 58.6° (first cut 4.14 to 12.88 MHz and 58.6°) | 6.52 |
| model ss | lock_time 2.94 µs, bandwidth 7.55 to 9.33 MHz, phase_margin 62.2°, and over mismatch copies 4.37 to 12.33 MHz and 58.0° (first cut 4.24 to 12.20 MHz and 58.2°) | 6.46 |
| model ff | lock_time 2.66 µs, bandwidth 8.61 to 9.17 MHz, phase_margin 59.6°, and two of 20 mismatch copies clamp their trim in 11 cases of N and copy (first cut one copy, N = 11 to 20) | 9.06 |
| jitter tt / ss | 2.43 / 2.86 ps, ring power 0.70 / 0.52 mW at 5 GHz (first cut 3.38 / 3.32 ps) | 2.78 / 2.85 |
| interp ss, 5.0 GHz | fine steps 0.861 to 1.100, band 14, load setting 1 | 1.31 |
| interp ss, −40 °C, 5.0 GHz | fine steps 0.888 to 1.127, band 15, load setting 0 | 1.24 |
| interp tt, 5.0 GHz | fine steps 0.945 to 1.073, band 12, load setting 1, readings within 1.07 LSB | 1.19 |
| interp ff, −40 °C, 5.0 GHz | fine steps 0.895 to 1.056, band 9, load setting 3, readings within 0.66 LSB | 1.60 |
| loop tt | power 1.31 mW (first cut 1.10), monitor_accuracy 0.50 LSB, model_agreement 8.8%, lock count and correction met, start residue 0.21 ppm, which signoff did not accept as a figure in ppm | 12.98 |
| loop ss | monitor_accuracy 12.81 LSB (missed, first cut 0.56), power 1.00 mW, model_agreement 11.1%, lock count and correction met | 11.31 |
| loop ff | monitor_accuracy 0.72 LSB, loop_start 114 ppm, model_agreement 7.3%, lock count and correction met | 13.20 |
| vco at ff_hot (ff, 125 °C, 0.665 V) | range_low 2.452 GHz (first cut 2.406), band_overlap 13.4% (14.1%) | 1.19 |
| vco at ss_rc_low (ss, passives −20%) | band_overlap 5.15% (first cut 5.9%), range_high 7.109 GHz (6.122) | 1.41 |

At ff the drift margin fell from 3.76% to 1.90%, because band 0 now runs slightly faster at ff, 125 °C and 0.665 V, where the hot window starts. The top bands moved more than the bottom ones, so the band search can end one band lower near the top of the range (5 GHz at ss in band 14 in place of 15). The monitor's load setting is looked up from the band and N (index 2 band + 10 − N), so at ss and 5 GHz it now reads 1 in place of 0. With that setting the monitor misreads its zero at ss. Bench interp at ss and 5.0 GHz, whose phases come from pulse sources and not from the ring, read every known delay 10.1 to 10.6 LSB low (zero code 13) with an edge of 67 ps, and bench loop at ss read the phase 11.8 to 12.8 LSB off in every cycle, against at most 2 LSB for monitor_accuracy. At tt (setting 1) and ff (setting 3) the readings stay within 1.1 LSB. The ring alone can't keep band 15 for 5 GHz at ss. By the fit above (an estimate, not a run), band 15 is chosen there only while the top band stays below about 5.8 GHz at 0.15 fF, which needs a factor of about 1.4 or less and leaves about 4.9 GHz with the doubled load. The load table was then refit to the mended ring's bands (doc/monitor.md), which gives setting 0 at ss and 5 GHz, and bench loop at ss reads the monitor within 0.47 LSB.

The two runs of bench vco at ss and 0.15 fF, first cut and attempt 2, were run side by side on the same machine load and took 1.69 and 1.65 CPU-minutes, so the mend does not raise the bench's CPU time. Against the CI run of the README's bench-time table, only drift at ss (1.56 against 1.4 CPU-minutes) and interp at tt and 5.0 GHz (1.19 against 1.1) took longer, by 11% and 8%. The first cut's drift run at ss in doc/failures/ring-range-fast-hot.md took 1.52 CPU-minutes.
