# Phase monitor

The monitor reads the ring phase at each reference edge with 16 arbiters that give 32 codes. Each of the eight ring phases passes a phase buffer (phbuf, two inverters) onto a phase bus. Between each pair of adjacent buses a capacitive interpolator (interp) makes four summing nodes with weights 4:0, 3:1, 2:2 and 1:3. Each weight unit is a capacitor of 1 fF × cap_scale from the bus to the node, with a resistor of 100 kΩ / weight × res_scale across it to hold the node's mean level at the same time constant. Every summing node is therefore a compensated divider whose only active device is the phase buffer in front of it. Arbiter k compares node k with node k + 16, its complement, and drives m(k) from one side of its latch and m(k + 16) from the other, so both latch sides carry the same load. Its input pair has 4 lvt fins against 1 fin in the latch. The decoder in rtl/mon_decode.sv takes the end of the circular run of ones as the code. One code is 1/(32 f_out) wide, 6.25 ps at 5 GHz.

refpath delays the reference like a phase reaching an arbiter. Its replica bus carries the same switched loads as a phase bus and feeds its sensing inverter through 25 kΩ and 4 fF, as a weight-4 node would.

## Bus load

A passive node is the weighted sum of two bus edges, so it only splits the phase spacing evenly while both buses are in transition together. The fine steps stay within ±20% while the bus edge lasts about 1.7 to 2.4 phase spacings (a phase spacing is 1/(8 f_out)), and the first step of each group of four grows when the edge is shorter. A longer edge costs DNL under mismatch, because the arbiter offset turns into time over the edge. The bus load is therefore switched, and the logic sets it from the band and N.

| Pin | Capacitor on every phase bus | Switch |
|---|---|---|
| `ld0` | 3.7 fF × cap_scale | 6 fins |
| `ld1` | 7.4 fF × cap_scale | 12 fins |
| `ld2` | 14.8 fF × cap_scale | 24 fins |

Each capacitor has its top plate on the bus and its bottom plate grounded by an n-channel switch, so the switch sees the full supply on both edges (doc/failures/monitor-load-switch.md). The switches are wide enough that their resistance does not bend the bus edge (doc/failures/monitor-load-switch-size.md).

To first order the band fixes the ratio of bus edge to phase spacing, because the phase buffers and the ring both follow the transistors' speed. The runs below show that the fast corner still needs more load than the slow one at the same band, so rtl/mon_load.sv looks the setting up from the index 2 × band + 10 − N. A band that is low for its N marks a fast corner. Setting 0 also needs band 14 or above and an index of at most 21. Below band 14 the index reaches 20 only at ss at 4.0 GHz or less, and above 21 only at −40 °C, where the ring is slow and the phase buffers are fast. The bare bus edge is too short at both (doc/failures/monitor-load-index-4ghz.md, doc/failures/monitor-load-cold.md).

| Index | Band | Setting `ld2:ld0` | Bus load |
|---|---|---|---|
| 1 or less | any | 7 | 25.9 fF |
| 2 to 3 | any | 6 | 22.2 fF |
| 4 | any | 5 | 18.5 fF |
| 5 to 7 | any | 4 | 14.8 fF |
| 8 to 10 | any | 3 | 11.1 fF |
| 11 to 13 | any | 2 | 7.4 fF |
| 14 to 19 | any | 1 | 3.7 fF |
| 20 to 21 | 13 or less | 1 | 3.7 fF |
| 20 to 21 | 14 or more | 0 | none |
| 22 or more | any | 1 | 3.7 fF |

`clamon.monitor.load_setting` mirrors the table for the benches, and tests/test_monitor.py runs rtl/mon_load.sv in Icarus at every band and N against it. Bench interp and bench interp_mismatch run the band search first, as bench jitter does (the ring in every band at V_mid from one bench_vco sweep, then the search of rtl/band_search.sv on the counts), and load the monitor with the table's setting for that band and N. Bench loop takes the setting from the band it runs in.

The bands that the search reaches, and the settings they give, are these.

| N | tt band / setting | ss band / setting | ff band / setting | ss, −40 °C, band / setting |
|---|---|---|---|---|
| 10 | 3 / 4 | 7 / 1 | 0 / 7 | 8 / 1 |
| 11 | 4 / 4 | 8 / 1 | 0 / 7 | 9 / 1 |
| 12 | 6 / 3 | 9 / 1 | 1 / 7 | 10 / 1 |
| 13 | 7 / 2 | 10 / 1 | 2 / 7 | 11 / 1 |
| 14 | 8 / 2 | 11 / 1 | 3 / 6 | 12 / 1 |
| 15 | 9 / 2 | 12 / 1 | 5 / 4 | 13 / 1 |
| 16 | 10 / 1 | 13 / 1 | 6 / 4 | 14 / 1 |
| 17 | 11 / 1 | 14 / 0 | 7 / 4 | 15 / 1 |
| 18 | 12 / 1 | 14 / 0 | 8 / 3 | 15 / 1 |
| 19 | 13 / 1 | 15 / 0 | 9 / 3 | 15 / 0 |
| 20 | 14 / 1 | 15 / 0 | 10 / 3 | 15 / 0 |

The bands come from the search on the ring frequencies at V_mid that bench interp printed at each corner (V_mid 0.3497 V at tt, 0.3327 V at ss, 0.3669 V at ff). The runs of the load-table attempts below printed V_mid 0.3511 V at tt, 0.3339 V at ss and 0.3681 V at ff, and the search on their frequencies gives the same bands at every N. The bands at ss and −40 °C come from the search on the frequencies of the run at 4.0 GHz there (V_mid 0.3332 V), and the runs at 2.5, 3.5 to 4.75 and 5.0 GHz found the same.

## Fine steps

Bench interp (schematic, no mismatch) gives these fine steps over 1/(32 f_out) and bus edges. The 2.5 and 5.0 GHz runs are those of the final refpath, and the 3.75 GHz runs came before its reset-pulse change, which does not move the summing nodes. The 4.0 GHz runs (rows fine_step_load_low and fine_step_load_high) ran with attempt 1 of the load table below, which gives every point of this table the setting of the present table, and with it the tt runs at 2.5 and 5.0 GHz gave the figures of the table again.

| Corner | f_out | Band | Setting | Steps | Edge (phase spacings) | sim_cpu_min |
|---|---|---|---|---|---|---|
| tt | 2.5 GHz | 3 | 4 | 0.891 to 1.059 | 2.12 | 1.85 |
| tt | 3.75 GHz | 9 | 2 | 0.928 to 1.036 | 2.03 | 2.06 |
| tt | 5.0 GHz | 14 | 1 | 0.945 to 1.073 | 1.91 | 1.21 |
| tt | 4.0 GHz | 10 | 1 | 0.868 to 1.175 | 1.70 | 1.48 |
| ss | 2.5 GHz | 7 | 1 | 0.879 to 1.186 | 1.73 | 1.95 |
| ss | 3.75 GHz | 12 | 1 | 0.949 to 1.073 | 2.21 | 2.08 |
| ss | 4.0 GHz | 13 | 1 | 0.940 to 1.088 | 2.30 | 1.67 |
| ss | 5.0 GHz | 15 | 0 | 0.928 to 1.125 | 1.81 | 1.20 |
| ff | 2.5 GHz | 0 | 7 | 0.858 to 1.092 | 1.93 | 2.28 |
| ff | 3.75 GHz | 5 | 4 | 0.873 to 1.084 | 1.94 | 2.23 |
| ff | 4.0 GHz | 6 | 4 | 0.883 to 1.061 | 2.04 | 1.99 |
| ff | 5.0 GHz | 10 | 3 | 0.895 to 1.056 | 2.06 | 1.57 |

At ss and −40 °C (0.665 V, passives +20%, the ss_cold crossing of `make crossings`) bench interp gives 0.843 to 1.116 at 2.5 GHz (band 8, setting 1, 1.63 spacings) and 0.888 to 1.127 at 5.0 GHz (band 15, setting 0, 1.70 spacings), in 1.80 and 1.22 CPU-minutes. The first cut had steps up to 1.325 and 1.250 there.

The tightest point of this table is tt at 4.0 GHz, 0.025 under the upper limit, and then ss at 2.5 GHz, 0.014 under it. Setting 2 at ss and 2.5 GHz gave 0.921 to 1.052 at 2.2 spacings, but a DNL of 0.794 LSB on seed 1 of bench interp_mismatch, against 0.670 with setting 1, so the table takes the shorter edge. The project rows fine_step_load_low and fine_step_load_high hold N = 16 (4.0 GHz), where tt moves from setting 2 to 1 and runs the shortest edge of its new setting. At ss the table moves from setting 1 to 0 between N = 16 and 17, so ss runs the longest edge of setting 1 at N = 16.

The plot below shows the step of every code at tt, from the runs of this table. Draw it with `make fine-steps-plot` after `make bench BENCH=interp CORNER=tt`, which writes each run's steps to steps.csv in its run folder.

![Fine steps at tt](plots/fine_steps_tt.png)

## Fine steps over N

`make -j3 interp-sweep` runs bench interp at every N and at tt, ss and ff, and keeps each printout in build/interp-sweep. The table gives the band, the setting, the smallest and largest fine step over 1/(32 f_out), and the bus edge in phase spacings (bench interp, schematic, no mismatch), from the sweep with the present load table. Its 33 runs took 67.9 CPU-minutes of simulation. The target's own command also runs the rows fine_step_cold_low and fine_step_cold_high at each corner and N, at −40 °C, which doubles its time, so these runs added `--at temp=` with the corner's own temperature (125 °C at ss, 25 °C at tt, −40 °C at ff). Five of them are the 4.0 GHz runs and the tt runs at 2.5 and 5.0 GHz of the fine-step table above.

| N | f_out (GHz) | tt | ss | ff |
|---|---|---|---|---|
| 10 | 2.50 | 3 / 4: 0.891 to 1.059 (2.12) | 7 / 1: 0.879 to 1.186 (1.73) | 0 / 7: 0.858 to 1.092 (1.93) |
| 11 | 2.75 | 4 / 4: 0.869 to 1.063 (2.30) | 8 / 1: 0.915 to 1.146 (1.80) | 0 / 7: 0.868 to 1.072 (2.08) |
| 12 | 3.00 | 6 / 3: 0.910 to 1.053 (2.08) | 9 / 1: 0.946 to 1.087 (1.91) | 1 / 7: 0.864 to 1.067 (2.24) |
| 13 | 3.25 | 7 / 2: 0.894 to 1.102 (1.82) | 10 / 1: 0.966 to 1.034 (2.01) | 2 / 7: 0.861 to 1.066 (2.40) |
| 14 | 3.50 | 8 / 2: 0.917 to 1.055 (1.93) | 11 / 1: 0.971 to 1.055 (2.11) | 3 / 6: 0.862 to 1.066 (2.32) |
| 15 | 3.75 | 9 / 2: 0.928 to 1.036 (2.03) | 12 / 1: 0.949 to 1.073 (2.21) | 5 / 4: 0.873 to 1.084 (1.94) |
| 16 | 4.00 | 10 / 1: 0.868 to 1.175 (1.70) | 13 / 1: 0.940 to 1.088 (2.30) | 6 / 4: 0.883 to 1.061 (2.04) |
| 17 | 4.25 | 11 / 1: 0.891 to 1.163 (1.74) | 14 / 0: 0.863 to 1.138 (1.73) | 7 / 4: 0.882 to 1.063 (2.13) |
| 18 | 4.50 | 12 / 1: 0.912 to 1.137 (1.79) | 14 / 0: 0.885 to 1.125 (1.76) | 8 / 3: 0.877 to 1.091 (1.91) |
| 19 | 4.75 | 13 / 1: 0.931 to 1.106 (1.85) | 15 / 0: 0.907 to 1.131 (1.79) | 9 / 3: 0.890 to 1.066 (1.99) |
| 20 | 5.00 | 14 / 1: 0.945 to 1.073 (1.91) | 15 / 0: 0.928 to 1.125 (1.81) | 10 / 3: 0.895 to 1.056 (2.06) |

Every run meets ±20%. A first sweep with setting 0 at ss and N = 16 (band 13) gave 1.202 there, 0.002 over the limit, at an edge of 1.70 spacings, and the same figures as this one at every other point. That sweep ran before the reset-pulse change of doc/failures/monitor-zero-pulse.md, which moves the arbiter clock but not the summing nodes.

## Load table at 4.0 GHz and at −40 °C

The first table gave setting 0 to every ss point from N = 16 to 20, because above 4.0 GHz the search at ss moves up one band for every two steps of N (bands 13, 14, 14, 15 and 15), so the index stays at 20 or 21. Without load the bus edge grows with f_out, so N = 16 had the shortest edge, 1.70 spacings, and a step of 1.202 (doc/failures/monitor-load-index-4ghz.md). Setting 1 at the same index would have lengthened the edge at N = 20 as well, where row dnl is held.

The first change, attempt 1 below, gives setting 0 only from band 14. Of the points that the search reaches at tt, ss and ff, only ss at N = 16 changes, from setting 0 to 1. A linear index with other weights was considered and not run. An index a × band − c × N keeps every reached point's setting and separates ss at N = 16 from N = 18 and 20 only for 2 < a/c < 7/3 (for example 9 × band − 4 × N), with one step of margin, and it moves 25 of the 176 band and N pairs against 16 for the band limit.

| Run (bench interp, schematic) | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|
| ss, 4.0 GHz | 13 | 1 | 0.940 to 1.088 | 2.30 | 1.67 |
| tt, 4.0 GHz | 10 | 1 | 0.868 to 1.175 | 1.70 | 1.48 |
| ff, 4.0 GHz | 6 | 4 | 0.883 to 1.061 | 2.04 | 1.99 |
| ss, −40 °C, 2.5 GHz (row fine_step_cold) | 8 | 1 | 0.843 to 1.116 | 1.63 | 3.07 |
| ss, −40 °C, 5.0 GHz (row fine_step_cold) | 15 | 0 | 0.888 to 1.127 | 1.70 | 2.10 |

Rows fine_step_load_low and fine_step_load_high are met at the three corners, the largest step at ss by 0.112. The settings at 2.5 and 5.0 GHz did not change at any corner or at −40 °C, so the DNL results below stand and bench interp_mismatch was not rerun there. The logic bench passes with the table (`signoff sim signoff/clamon.toml logic`, 0 failures, 0.25 CPU-minutes), and its load-table case now also reads N = 16.

The DNL at 4.0 GHz was run to see what the longer edge costs, although row dnl holds only 2.5 and 5.0 GHz. Setting 0 was forced with `--at load_setting=0`, which benches interp and interp_mismatch take in place of the table's setting.

| Bench interp_mismatch, ss, 4.0 GHz, 20 seeds | Setting 1 (the table) | Setting 0 (forced) |
|---|---|---|
| DNL | 0.846 LSB | 0.828 LSB |
| INL | 0.735 LSB | 0.542 LSB |
| DNL of the input crossings alone | 0.247 LSB | 0.617 LSB |
| Slew at the arbiter inputs | 72.1 ps (2.31 spacings) | 53.0 ps (1.70 spacings) |
| Missing codes | 0 | 0 |
| sim_cpu_min | 6.02 | 5.26 |

Both settings miss 0.75 LSB at 4.0 GHz, setting 0 through its uneven steps and setting 1 through its longer edge, so setting 1 costs 0.018 LSB there. A load between the two (about half of ld0's 3.7 fF) would put the edge near 2.0 spacings, between the two causes, but the load bits have no such step. No row holds the DNL at 4.0 GHz, and signoff/pending lists it.

### At −40 °C

The band search reads the ring, which is slower at −40 °C than at the hot end of its corner (band 14 at 4.0 GHz at ss and −40 °C, against 13 at 125 °C), while the phase buffers are faster there. The index then marks a slower corner than the buffers are and gives too little load. With attempt 1, bench interp at −40 °C (schematic, no mismatch) gave these steps. The tt run at 3.75 GHz ran with attempt 2, which gives every tt point here the same setting.

| Corner | f_out | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|---|
| ss | 3.5 GHz | 12 | 1 | 0.955 to 1.067 | 1.85 | 3.06 |
| ss | 3.75 GHz | 13 | 1 | 0.972 to 1.043 | 1.94 | 3.04 |
| ss | 4.0 GHz | 14 | 0 | 0.807 to 1.358 | 1.55 | 1.64 |
| ss | 4.25 GHz | 15 | 0 | 0.829 to 1.293 | 1.59 | 2.25 |
| ss | 4.5 GHz | 15 | 0 | 0.849 to 1.232 | 1.63 | 2.91 |
| ss | 4.75 GHz | 15 | 0 | 0.870 to 1.177 | 1.67 | 2.12 |
| tt | 2.5 GHz | 4 | 3 | 0.853 to 1.138 | 1.69 | 1.91 |
| tt | 3.0 GHz | 6 | 3 | 0.908 to 1.045 | 1.95 | 1.68 |
| tt | 3.5 GHz | 9 | 1 | 0.793 to 1.247 | 1.58 | 2.22 |
| tt | 3.75 GHz | 10 | 1 | 0.820 to 1.155 | 1.63 | 2.18 |
| tt | 4.0 GHz | 11 | 1 | 0.845 to 1.148 | 1.67 | 1.55 |
| tt | 5.0 GHz | 14 | 1 | 0.927 to 1.118 | 1.80 | 1.36 |

The first table had given these points the same settings, and also setting 0 at ss at 3.5 and 3.75 GHz, which attempt 1 mends. Rows fine_step_cold_low and fine_step_cold_high hold only 2.5 and 5.0 GHz at ss, where the steps pass (doc/failures/monitor-load-cold.md).

At ss and −40 °C the search reaches index 22 and 23 from 4.0 to 4.5 GHz (bands 14, 15 and 15 at N = 16, 17 and 18), which no corner at its own temperature reaches, since ss at 125 °C has the slowest ring and stops at 21. Attempt 2 therefore keeps setting 1 above index 21, and it changes no other point of tt, ss or ff. The runs below are bench interp at ss and −40 °C with setting 1, forced with `--at load_setting=1` before the table took it, and at 4.0 GHz again through the table.

| f_out | Band | Setting | Steps | Edge (spacings) | sim_cpu_min |
|---|---|---|---|---|---|
| 4.0 GHz | 14 | 1 (forced) | 0.959 to 1.059 | 2.03 | 1.46 |
| 4.25 GHz | 15 | 1 (forced) | 0.934 to 1.073 | 2.10 | 1.24 |
| 4.5 GHz | 15 | 1 (forced) | 0.927 to 1.085 | 2.17 | 1.75 |
| 4.0 GHz | 14 | 1 (table) | 0.959 to 1.059 | 2.03 | 1.63 |

At 4.75 and 5.0 GHz (index 21 and 20) setting 0 stays, with 1.177 and 1.127. tt at −40 °C and 3.5 GHz is still out, 0.793 to 1.247. Its band 9 at N = 14 lies between the bands of tt (8) and ss (11) at their own temperatures, so the table can't tell a cold tt die there from a slower corner at the hot end, which needs less load. signoff/pending lists that point.

| Attempt | Table | Figures | Outcome |
|---|---|---|---|
| 0 | Setting from the index alone | ss, 4.0 GHz: 0.839 to 1.202 (make interp-sweep) | fine_step_load_high missed by 0.002 |
| 1 | Setting 0 needs band 14 or above | ss, 4.0 GHz: 0.940 to 1.088, DNL 0.846 LSB (0.828 with setting 0) | fine_step_load_high met; ss at −40 °C, 4.0 to 4.5 GHz, 1.232 to 1.358 |
| 2 | Attempt 1, and setting 1 above index 21 (the product) | ss at −40 °C, 4.0 to 4.5 GHz: 0.927 to 1.085 | ss at −40 °C mended; tt at −40 °C, 3.5 GHz, 1.247 |

## Measuring the DNL

The specification holds the largest DNL over fixed mismatch seeds at ss to 0.75 LSB, before any correction, at 2.5 and 5.0 GHz (row dnl; row dnl_stretch asks for 0.5 LSB and gates nothing). Mismatch is 15 mV sigma on delvtrand of every device, whatever its size, so a larger device has the same threshold spread as a small one.

Bench interp_mismatch (`python -m clamon interp_mismatch`, clamon/bench_interp_mismatch.py) runs seeds 1 to 20 at the output frequency in SIGNOFF_FOUT_GHZ. The dnl rows name ss alone, and signoff runs the bench only there, so the bench exits with an error at any other corner instead of simulating. clamon/mismatch.py puts delvtrand = agauss(0, 15 mV, 1) on every device of phbuf, interp, refpath and arbiter, and each seed is written ahead of the corner's header.

The decision instant of each code is found in two decks per seed.

1. benches/interp_edges.spice runs the monitor with offsets on phbuf, interp and refpath. The ring phases come from pulse sources through 1 kΩ with 10-90% edges of a quarter period, every output carries a logic input, and the reference stays low so the arbiters only load the summing nodes. The monitor needs about three periods from a zero start to reach its running state, because a bus capacitor whose switch is off floats, so the fourth period is read. For each arbiter the bench finds where its input difference crosses zero on the rising and on the falling side, and the common level of the two inputs there.
2. benches/interp_offsets.spice holds the 16 arbiters with their own offsets. Each arbiter's inputs are held at the common level of its rising crossing with a differential input d, the clock fires, the inputs move to the falling crossing's level and the clock fires again. Six bisection steps on d from ±0.25 V, for all arbiters at once, give each arbiter's offset at both crossings within 4 mV.
3. Arbiter j turns m(j) on, and m(j + 16) off, where its input difference rises through the rising-crossing offset, and turns them back where it falls through the falling-crossing offset. Each instant is the crossing nearest the zero crossing, so that one just past the end of the period is still found. Every stretch between those 64 instants is decoded with the same bubble filter and run search as the logic (`clamon.monitor.decode`), which gives each code's width in the period.

DNL is each width in LSB minus one. INL is each code's lower edge against its place, about the mean, because the 32 codes span exactly one period. The bench prints each seed's worst DNL and INL as progress lines, with the DNL of the input crossings alone (zero offsets), the rms of the arbiter offsets and the code widths.

| Figure | Meaning |
|---|---|
| `interp_mismatch.dnl_lsb` | largest DNL magnitude over every seed and code (rows dnl and dnl_stretch) |
| `interp_mismatch.inl_lsb` | largest INL magnitude over every seed and code |
| `interp_mismatch.dnl_inputs_lsb` | largest DNL magnitude from the input crossings alone, every arbiter offset zero |
| `interp_mismatch.missing_codes` | codes of zero width, summed over the seeds |
| `interp_mismatch.slew_ps` | mean 10-90% time of a straight edge with the slope that each arbiter input has where it is decided, over the seeds |

The slew is read from the slope and not from the 10% and 90% levels, because the summing nodes stop short of them. The static offset of an arbiter stands for its decision on a moving input, and the clock edge comes from a driver of refpath's sizes. The kickback of the arbiters into the summing nodes is that of a 1 kΩ source and not of the real node.

Run it with `signoff sim signoff/clamon.toml interp_mismatch`. The measurement code has its tests in tests/test_monitor_dnl.py.

## DNL results

Bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency:

| Figure | 2.5 GHz (band 7, setting 1) | 5.0 GHz (band 15, setting 0) |
|---|---|---|
| DNL | 0.677 LSB | 0.683 LSB |
| DNL a seed | 0.47 to 0.68 | 0.48 to 0.68 |
| INL | 0.559 LSB | 0.550 LSB |
| DNL of the input crossings alone | 0.297 LSB | 0.328 LSB |
| Arbiter offsets (rms a seed) | 16.1 to 28.3 mV | 15.1 to 28.2 mV |
| Slew at the arbiter inputs | 86.9 ps (1.74 spacings) | 45.4 ps (1.82 spacings) |
| Missing codes | 0 | 0 |
| sim_cpu_min | 5.93 | 5.60 |

Row dnl is met at both frequencies, by 0.073 and 0.067 LSB. The stretch figure of 0.5 LSB is out of reach in this architecture. About 0.2 to 0.3 LSB of each seed comes from the fine-step pattern and the phase buffers, which the input crossings alone show, and the rest is the 21 mV of the arbiter's input pair over an edge of 1.7 to 1.8 spacings. Neither term can shrink much, because the edge can't be shorter than about 1.7 spacings without breaking the steps, and no device size lowers the input pair's offset.

## Attempts

Every figure below is from bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency, unless a line says otherwise. Attempts 0 to 2 ran with seven bisection steps (within 2 mV), an eighth of an LSB as the largest step of the edge deck and a longer offset deck. The bench now takes six steps and a quarter LSB, which reads the first cut at 2.213 LSB at 2.5 GHz and 1.917 LSB at 5.0 GHz.

| Attempt | Circuit | DNL 2.5 / 5.0 GHz | INL | Inputs alone | Arbiter offsets (rms a seed) | Slew | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| 0 | First cut | 2.209 / 1.907 | 1.763 / 1.893 | 1.116 / 1.243 | 29.8 to 76.9 mV | 85.7 / 49.0 ps | 14.3 / 14.5 |
| 1 | Capacitive interpolator, one arbiter for each phase pair, load from N | 0.735 / 0.707 | 0.640 / 0.542 | 0.487 / 0.489 | 14.2 to 27.9 mV | 99.6 / 44.1 ps | 7.1 / 7.2 |
| 2 | First-cut interpolator with the arbiters of attempt 1 | 1.09 to 1.83 / 0.98 to 2.09 a seed, seeds 1 to 10 | | 0.52 to 1.12 / 0.65 to 1.24 a seed | 40.0 to 99.3 mV | | stopped after 10 seeds |
| 3 | Attempt 1 with a fixed bus capacitor chosen by hand for each corner | as attempt 1 at ss | | | | | |
| 4 | Attempt 1 with three load bits from the band and N (the product) | 0.677 / 0.683 | 0.559 / 0.550 | 0.297 / 0.328 | 15.1 to 28.3 mV | 86.9 / 45.4 ps | 5.9 / 5.6 |

The first cut drove each summing node from its own weighted inverter pair, with 32 arbiters each sensing one node against its complement. It had four missing codes at 2.5 GHz and five at 5 GHz, and every seed missed 0.75 LSB at both frequencies (doc/failures/monitor-dnl-mismatch.md).

Attempt 1 is the circuit of the product with switched bus loads of 2.2 fF (ld0) and 4.5 fF (ld1) behind 2-fin switches, set from N alone. It met the DNL row at ss but missed the fine steps at tt and ff.

| Corner | Load setting | Steps 2.5 GHz | Steps 5.0 GHz | Edge in phase spacings |
|---|---|---|---|---|
| ss | from N (3, 0) | 0.88 to 1.18 | 0.88 to 1.12 | 1.99 / 1.77 |
| tt | from N (3, 0) | 0.74 to 1.31 | 0.72 to 1.59 | 1.58 / 1.46 |
| ff | from N (3, 0) | 0.52 to 2.12 | 0.54 to 2.09 | 1.07 / 1.17 |

Attempt 2 kept the first-cut interpolators and took the arbiters of attempt 1. The first-cut summing nodes cross at 0.50 to 0.56 V at ss (attempt 1's at about 0.32 V), where the latch and not the input pair decides, and the DNL was no better than the first cut's over the same seeds (doc/failures/monitor-arbiter-crossing-level.md).

Attempt 3 added an ideal capacitor on every phase bus, chosen by hand for each corner and frequency, and met ±20% at every corner (0.85 to 1.19 LSB) with loads from 0 to 26 fF. It showed that a load chosen for the corner mends the steps.

Attempt 4 is the product. It replaces the two load bits by three binary ones of 3.7, 7.4 and 14.8 fF and chooses the setting from the band and N. The first build, with switches of 2, 4 and 8 fins, bent the bus edge and missed the steps at tt, 2.5 GHz and ff, 5.0 GHz (doc/failures/monitor-load-switch-size.md). A first table on the band alone gave ff at 3.75 GHz (band 5, setting 3) steps up to 1.174 at 1.68 spacings, while tt at 2.5 GHz (band 3, setting 3) had 1.81 spacings, which is why the table also takes N.

## Monitor accuracy in the loop

Bench loop runs the whole IP on transistors at N = 20 and compares each monitor reading, less the zero reading, with the delay from the ring phase to the reference edge in the same run (row monitor_accuracy, at most 2 LSB). It loads the monitor with the setting of the band it runs in.

| Corner | Band | Setting | monitor_error_lsb | Errors by cycle | sim_cpu_min |
|---|---|---|---|---|---|
| ss | 15 | 0 | 0.46 | −0.46 to +0.37 | 12.7 |
| tt | 14 | 1 | 0.52 | −0.31 to +0.52 | 12.2 |
| ff | 10 | 3 | 0.87 | −0.31 to +0.87 | 12.4 |

Every lock row of bench loop is met at the three corners as well. The first cut read 0.51, 1.84 and 0.70 LSB at tt, ss and ff. The landed monitor first read 3.54 LSB at ss, 2.3 to 3.5 LSB high in every cycle, because the zero-mode arbiter clock was cut short (doc/failures/monitor-zero-pulse.md). With the shorter reset pulse, bench interp at ss and 5.0 GHz reads the four known delays −0.19 to +0.71 LSB off.

The terms below make up the error at ss and 5 GHz.

| Term | Size | Source |
|---|---|---|
| Quantisation | up to ±1 LSB | The reading and the stored zero are each the floor of a sampling instant, so their difference can be off by nearly one code either way. |
| Nonlinearity | 0.15 LSB peak to peak (0.19 at 2.5 GHz) | INL of the decision instants of bench interp at ss, no mismatch |
| Zero residue | 0.35 LSB | the 2.2 ps between the zero-mode and normal arbiter clocks in a deck of bench interp at ss and 5.0 GHz |
| Mismatch | INL up to 0.56 LSB | bench interp_mismatch at ss, which bench loop does not include |

Adding the INL of 0.56 LSB under mismatch to the loop's 0.46 LSB gives 1.02 LSB at ss. That sum is an estimate, because no run has both.

## CPU time

| Bench | Runs | sim_cpu_min |
|---|---|---|
| interp | one corner and frequency, band search included (about 0.5 of it) | 1.2 to 2.3 |
| interp_mismatch | ss, 2.5 and 5.0 GHz together | 11.5 |
| interp_mismatch | ss, 4.0 GHz alone | 5.3 to 6.0 |
| loop | one corner, N = 20 | 12.2 to 12.7 |
| logic | cases around the plant, tt | 0.32 |

## Fault

tests/faults/interp_weights.patch gives every interpolator's 3:1 node the weights of its 1:3 node (1 unit from the leading bus, 3 from the next). Phases 4i + 1 and 4i + 3 then cross together, after 4i + 2, and bench interp at tt and 2.5 GHz on a patched copy reads a largest step of 30.98 LSB (a backward step taken around the period), so it fails fine_step_high. fine_step_low still passes (0.892), because the backward step wraps. The fault entry in signoff/clamon.toml names fine_step_cold_high, the same figure at ss and −40 °C, which reruns two interp runs in place of six.
