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

To first order the band fixes the ratio of bus edge to phase spacing, because the phase buffers and the ring both follow the transistors' speed. The runs below show that the fast corner still needs more load than the slow one at the same band, so rtl/mon_load.sv looks the setting up from the index 2 × band + 10 − N. A band that is low for its N marks a fast corner.

Setting 0 is given only from N = 17 up and at an index of 17 or 18, where ss at 125 °C runs. Below N = 17 the bare bus edge at ss is too short for the fine steps (doc/failures/monitor-load-index-4ghz.md). Setting 1 at ss near 5 GHz makes the bus edge so long that the zero-mode pulse is lost in refpath's replica bus (doc/failures/monitor-zero-runt.md), so ss takes setting 0 from N = 17 up. Above index 18 the search has found a ring slower than ss at 125 °C, which happens at −40 °C, where the phase buffers are fast and the bare bus edge is too short again (doc/failures/monitor-load-cold.md). Band 15 at N = 20 is the one exception. A hot ss die lands there when the ring's wire load is doubled (doc/wire_load_study.md), where setting 1 loses the zero pulse again, and at −40 °C setting 0 there still gives 0.888 to 1.127 (bench interp, ss, −40 °C, 5.0 GHz, schematic), so that pair takes setting 0.

| Index | N | Setting `ld2:ld0` | Bus load |
|---|---|---|---|
| 1 or less | any | 7 | 25.9 fF |
| 2 | any | 6 | 22.2 fF |
| 3 to 6 | any | 4 | 14.8 fF |
| 7 to 8 | any | 3 | 11.1 fF |
| 9 to 11 | any | 2 | 7.4 fF |
| 12 to 16 | any | 1 | 3.7 fF |
| 17 to 18 | 16 or less | 1 | 3.7 fF |
| 17 to 18 | 17 or more | 0 | none |
| 19 | any | 1 | 3.7 fF |
| 20 | 20 (band 15) | 0 | none |
| 20 | 19 or less | 1 | 3.7 fF |
| 21 or more | any | 1 | 3.7 fF |

Setting 5 (18.5 fF) lies between the edges of settings 4 and 6 and is not used. Only five band and N pairs take setting 0: band 12 at N = 17, band 13 at N = 18 and 19, and bands 14 and 15 at N = 20.

`clamon.monitor.load_setting` mirrors the table for the benches, and tests/test_monitor.py runs rtl/mon_load.sv in Icarus at every band and N against it. Bench interp and bench interp_mismatch run the band search first, as bench jitter does (the ring in every band at V_mid from one bench_vco sweep, then the search of rtl/band_search.sv on the counts), and load the monitor with the table's setting for that band and N. Bench loop takes the setting from the band it runs in.

The bands that the search reaches with the ring stage and band elements scaled by 1.75 (doc/failures/ring-top-band-wire-load.md), and the settings they give, are these.

| N | tt band / setting | ss band / setting | ff band / setting | ss, −40 °C, band / setting |
|---|---|---|---|---|
| 10 | 3 / 4 | 6 / 1 | 0 / 7 | 7 / 1 |
| 11 | 4 / 3 | 7 / 1 | 0 / 7 | 8 / 1 |
| 12 | 5 / 3 | 8 / 1 | 1 / 7 | 9 / 1 |
| 13 | 6 / 2 | 9 / 1 | 2 / 7 | 10 / 1 |
| 14 | 7 / 2 | 10 / 1 | 3 / 6 | 11 / 1 |
| 15 | 8 / 2 | 11 / 1 | 4 / 4 | 12 / 1 |
| 16 | 9 / 1 | 12 / 1 | 5 / 4 | 12 / 1 |
| 17 | 10 / 1 | 12 / 0 | 6 / 4 | 13 / 1 |
| 18 | 11 / 1 | 13 / 0 | 7 / 4 | 14 / 1 |
| 19 | 11 / 1 | 13 / 0 | 8 / 3 | 14 / 1 |
| 20 | 12 / 1 | 14 / 0 | 9 / 3 | 15 / 1 |

The bands come from the search on the ring frequencies at V_mid that bench interp printed at 5.0 GHz (V_mid 0.3511 V at tt, 0.3339 V at ss, 0.3681 V at ff and 0.3332 V at ss and −40 °C). Every run of bench interp below found the band that this table gives.

## Fine steps

Bench interp (schematic, no mismatch) gives these fine steps over 1/(32 f_out) and bus edges with the ring stage and band elements scaled by 1.75 and the refit table. The rows fine_step_low and fine_step_high hold 2.5 and 5.0 GHz, and fine_step_load_low and fine_step_load_high hold 4.0 GHz.

| Corner | f_out | Band | Setting | Steps | Edge (phase spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|---|---|---|---|
| tt | 2.5 GHz | 3 | 4 | 0.891 to 1.059 | 2.12 | −0.02 to +0.48 LSB | 1.96 |
| tt | 4.0 GHz | 9 | 1 | 0.868 to 1.175 | 1.70 | −0.29 to +0.21 LSB | 1.54 |
| tt | 5.0 GHz | 12 | 1 | 0.945 to 1.073 | 1.91 | −1.07 to −0.17 LSB | 1.58 |
| ss | 2.5 GHz | 6 | 1 | 0.879 to 1.186 | 1.73 | −0.09 to +0.41 LSB | 1.86 |
| ss | 4.0 GHz | 12 | 1 | 0.940 to 1.088 | 2.30 | −0.09 to +0.61 LSB | 1.67 |
| ss | 5.0 GHz | 14 | 0 | 0.928 to 1.125 | 1.81 | −0.19 to +0.71 LSB | 1.40 |
| ff | 2.5 GHz | 0 | 7 | 0.858 to 1.092 | 1.93 | −0.45 to +0.45 LSB | 1.93 |
| ff | 4.0 GHz | 5 | 4 | 0.883 to 1.061 | 2.04 | +0.12 to +0.82 LSB | 1.90 |
| ff | 5.0 GHz | 9 | 3 | 0.895 to 1.056 | 2.06 | −0.04 to +0.66 LSB | 2.02 |
| ss, −40 °C | 2.5 GHz | 7 | 1 | 0.843 to 1.116 | 1.63 | −0.14 to +0.36 LSB | 1.88 |
| ss, −40 °C | 5.0 GHz | 15 | 1 | 0.907 to 1.102 | 2.34 | −1.30 to −0.40 LSB | 1.27 |

The reading errors are those of the four known delays of the bench, each a reading less the zero reading against the delay from ph0 to the reference edge. Each reading and the zero are the floor of a sampling instant, so a difference within ±1 LSB is quantisation. The rows at ss and −40 °C (0.665 V, passives +20%, the ss_cold crossing of `make crossings`) are fine_step_cold_low and fine_step_cold_high. The first cut had steps up to 1.325 and 1.250 there.

The tightest points are ss at 2.5 GHz, 0.014 under the upper limit, and tt at 4.0 GHz, 0.025 under it. Setting 2 at ss and 2.5 GHz gave 0.921 to 1.052 at 2.2 spacings with the first-cut ring, but a DNL of 0.794 LSB on seed 1 of bench interp_mismatch, against 0.670 with setting 1, so the table takes the shorter edge. The project rows fine_step_load_low and fine_step_load_high hold N = 16 (4.0 GHz), where tt moves from setting 2 to 1 and runs the shortest edge of its new setting. At ss the table moves from setting 1 to 0 between N = 16 and 17, so ss runs the longest edge of setting 1 at N = 16.

Bench interp drives the monitor from pulse sources and not from the ring, so its figures depend on the corner, temperature, f_out and setting alone. The runs with the first-cut ring gave the same steps wherever a corner and frequency kept their setting.

The plot below shows the step of every code at tt. It was drawn from runs with the first-cut ring, in which tt had the same settings at 2.5, 3.75 and 5.0 GHz as now. Draw it with `make fine-steps-plot` after `make bench BENCH=interp CORNER=tt`, which writes each run's steps to steps.csv in its run folder.

![Fine steps at tt](plots/fine_steps_tt.png)

## Fine steps over N

`make -j3 interp-sweep` runs bench interp at every N from 10 to 20 (f_out = N × 250 MHz) at tt, ss and ff, each at −40 °C and at 125 °C with the corner's own supply and passives, and keeps each printout in build/interp-sweep. Each run pins its temperature with `--at temp=`, because the target's command would otherwise add a −40 °C run for the cold rows to every one. `make sweep-tables` reads the printouts of this sweep and of the DNL sweep and writes them to doc/monitor_sweep.csv and doc/monitor_dnl_sweep.csv.

The tables below come from that sweep (bench interp, schematic, no mismatch, scaled ring, the product's load table). Each gives the band that the search found, the load setting, the smallest and largest fine step over 1/(32 f_out), the bus edge in phase spacings (the printed slew over 1/(8 f_out)) and the errors of the four known delays. A step below 0.8 or above 1.2 misses ±20% and is marked. The 66 runs took 217.2 CPU-minutes of simulation. They shared the machine with other simulations, so a run took 1.9 to 4.6 CPU-minutes, more than the figures under "CPU time".

### tt, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 3 | 4 | 0.900 to 1.054 | 1.99 | −0.04 to +0.46 |
| 11 | 2.75 | 5 | 2 | 0.812 to 1.153 | 1.64 | −0.79 to −0.09 |
| 12 | 3.00 | 6 | 2 | 0.845 to 1.167 | 1.66 | −0.83 to −0.14 |
| 13 | 3.25 | 7 | 2 | 0.874 to 1.140 | 1.71 | −0.78 to +0.12 |
| 14 | 3.50 | 8 | 1 | **0.793 to 1.247, misses ±20%** | 1.58 | −0.23 to +0.27 |
| 15 | 3.75 | 9 | 1 | 0.820 to 1.155 | 1.63 | −0.97 to −0.27 |
| 16 | 4.00 | 10 | 1 | 0.845 to 1.147 | 1.67 | −1.02 to −0.32 |
| 17 | 4.25 | 10 | 1 | 0.868 to 1.164 | 1.69 | −0.97 to −0.07 |
| 18 | 4.50 | 11 | 1 | 0.890 to 1.162 | 1.71 | −0.91 to −0.01 |
| 19 | 4.75 | 12 | 1 | 0.910 to 1.144 | 1.75 | −0.96 to −0.06 |
| 20 | 5.00 | 13 | 1 | 0.927 to 1.118 | 1.80 | −0.50 to −0.00 |

### tt, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 2 | 4 | 0.869 to 1.065 | 2.30 | +0.01 to +0.51 |
| 11 | 2.75 | 3 | 4 | 0.849 to 1.069 | 2.50 | −0.73 to −0.03 |
| 12 | 3.00 | 4 | 4 | 0.847 to 1.074 | 2.68 | −0.07 to +0.42 |
| 13 | 3.25 | 5 | 3 | 0.866 to 1.068 | 2.38 | −0.72 to +0.18 |
| 14 | 3.50 | 6 | 3 | 0.846 to 1.073 | 2.53 | −0.16 to +0.34 |
| 15 | 3.75 | 7 | 2 | 0.918 to 1.049 | 2.18 | −0.90 to −0.20 |
| 16 | 4.00 | 8 | 2 | 0.902 to 1.058 | 2.28 | −0.24 to +0.26 |
| 17 | 4.25 | 9 | 2 | 0.880 to 1.066 | 2.38 | −0.28 to +0.22 |
| 18 | 4.50 | 10 | 1 | 0.930 to 1.100 | 1.91 | −0.93 to −0.02 |
| 19 | 4.75 | 11 | 1 | 0.945 to 1.064 | 1.98 | −0.37 to +0.13 |
| 20 | 5.00 | 11 | 1 | 0.954 to 1.034 | 2.04 | −0.41 to +0.09 |

### ss, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 7 | 1 | 0.843 to 1.116 | 1.63 | −0.14 to +0.36 |
| 11 | 2.75 | 8 | 1 | 0.880 to 1.159 | 1.68 | −0.90 to −0.20 |
| 12 | 3.00 | 9 | 1 | 0.913 to 1.157 | 1.70 | −1.26 to −0.76 |
| 13 | 3.25 | 10 | 1 | 0.939 to 1.118 | 1.76 | −0.81 to +0.09 |
| 14 | 3.50 | 11 | 1 | 0.955 to 1.067 | 1.85 | −1.07 to −0.37 |
| 15 | 3.75 | 12 | 1 | 0.972 to 1.043 | 1.94 | −1.42 to −0.92 |
| 16 | 4.00 | 12 | 1 | 0.959 to 1.059 | 2.03 | −0.98 to −0.08 |
| 17 | 4.25 | 13 | 1 | 0.934 to 1.073 | 2.10 | −1.23 to −0.53 |
| 18 | 4.50 | 14 | 1 | 0.927 to 1.085 | 2.17 | −1.59 to −1.09 |
| 19 | 4.75 | 14 | 1 | 0.929 to 1.095 | 2.25 | −0.64 to −0.14 |
| 20 | 5.00 | 15 | 0 | 0.888 to 1.127 | 1.70 | −1.30 to −0.40 |

### ss, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 1 | 0.879 to 1.186 | 1.73 | −0.09 to +0.41 |
| 11 | 2.75 | 7 | 1 | 0.915 to 1.146 | 1.80 | −0.14 to +0.36 |
| 12 | 3.00 | 8 | 1 | 0.946 to 1.087 | 1.91 | −0.69 to +0.21 |
| 13 | 3.25 | 9 | 1 | 0.966 to 1.034 | 2.01 | −0.74 to +0.16 |
| 14 | 3.50 | 10 | 1 | 0.971 to 1.055 | 2.11 | −0.89 to +0.01 |
| 15 | 3.75 | 11 | 1 | 0.949 to 1.073 | 2.21 | −1.04 to −0.34 |
| 16 | 4.00 | 12 | 1 | 0.940 to 1.088 | 2.30 | −0.09 to +0.61 |
| 17 | 4.25 | 12 | 0 | 0.863 to 1.138 | 1.73 | −1.14 to −0.44 |
| 18 | 4.50 | 13 | 0 | 0.885 to 1.125 | 1.76 | −0.49 to +0.01 |
| 19 | 4.75 | 13 | 0 | 0.907 to 1.131 | 1.79 | −0.54 to −0.04 |
| 20 | 5.00 | 14 | 0 | 0.928 to 1.125 | 1.81 | −0.19 to +0.71 |

### ff, −40 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 0 | 7 | 0.858 to 1.092 | 1.93 | −0.45 to +0.45 |
| 11 | 2.75 | 0 | 7 | 0.868 to 1.072 | 2.08 | −0.59 to +0.31 |
| 12 | 3.00 | 1 | 7 | 0.864 to 1.067 | 2.24 | −0.63 to +0.27 |
| 13 | 3.25 | 2 | 7 | 0.861 to 1.066 | 2.40 | −0.77 to −0.07 |
| 14 | 3.50 | 3 | 6 | 0.862 to 1.066 | 2.32 | −0.11 to +0.39 |
| 15 | 3.75 | 4 | 4 | 0.873 to 1.084 | 1.94 | +0.16 to +0.85 |
| 16 | 4.00 | 5 | 4 | 0.883 to 1.061 | 2.04 | +0.12 to +0.82 |
| 17 | 4.25 | 6 | 4 | 0.882 to 1.063 | 2.13 | −0.22 to +0.28 |
| 18 | 4.50 | 7 | 4 | 0.874 to 1.065 | 2.23 | −0.26 to +0.24 |
| 19 | 4.75 | 8 | 3 | 0.890 to 1.066 | 1.99 | +0.00 to +0.70 |
| 20 | 5.00 | 9 | 3 | 0.895 to 1.056 | 2.06 | −0.04 to +0.66 |

### ff, 125 °C

| N | f_out (GHz) | Band | Setting | Steps | Edge (spacings) | Reading errors (LSB) |
|---|---|---|---|---|---|---|
| 10 | 2.50 | 0 | 7 | 0.858 to 1.081 | 2.22 | +0.09 to +0.59 |
| 11 | 2.75 | 0 | 7 | 0.853 to 1.077 | 2.43 | +0.35 to +1.05 |
| 12 | 3.00 | 0 | 7 | 0.855 to 1.073 | 2.61 | +0.32 to +1.02 |
| 13 | 3.25 | 0 | 7 | 0.866 to 1.071 | 2.80 | +0.38 to +1.28 |
| 14 | 3.50 | 1 | 7 | 0.877 to 1.072 | 3.00 | −0.05 to +0.45 |
| 15 | 3.75 | 2 | 7 | 0.887 to 1.073 | 3.20 | −0.09 to +0.41 |
| 16 | 4.00 | 3 | 7 | 0.894 to 1.072 | 3.40 | +0.18 to +0.88 |
| 17 | 4.25 | 4 | 7 | 0.901 to 1.069 | 3.59 | −0.16 to +0.34 |
| 18 | 4.50 | 5 | 6 | 0.891 to 1.076 | 3.39 | −0.19 to +0.31 |
| 19 | 4.75 | 6 | 4 | 0.845 to 1.078 | 2.70 | −0.83 to +0.07 |
| 20 | 5.00 | 7 | 4 | 0.849 to 1.081 | 2.82 | −0.26 to +0.24 |

One point misses ±20%, tt at −40 °C and 3.5 GHz (N = 14, band 8, setting 1), with 0.793 to 1.247 at 1.58 spacings. It is the tightest point of the sweep, 0.047 over the upper limit, and signoff/pending lists it. The tightest point that meets the limit is tt at −40 °C and 2.75 GHz (band 5, setting 2), whose smallest step of 0.812 is 0.012 above the lower limit. ss at 125 °C and 2.5 GHz follows with 1.186, 0.014 under the upper limit, and every other point has at least 0.019 of margin. The cold tt points from N = 11 up run edges of 1.58 to 1.80 spacings, among the shortest of the sweep, for the reason given under "At −40 °C" below.

At ss at both ends and at ff at −40 °C every run found the band that the table under "Bus load" gives. The edges run from 1.58 spacings (tt, −40 °C, 3.5 GHz) to 3.59 (ff, 125 °C, 4.25 GHz, setting 7). At ff and 125 °C the ring at V_mid is fast enough for the search to pick bands 0 to 4 up to N = 17, while the phase buffers are slower than at −40 °C, so the table gives setting 7 there and the edge grows to 2.22 to 3.59 spacings. The steps of those points stay within 0.853 to 1.081, and bench interp found one arbiter clock in every slot, so the zero pulse is kept there.

Every reading is within 1.35 LSB (the ±1 LSB of quantisation and the zero residue of up to 0.35 LSB in "Monitor accuracy in the loop") except at ss and −40 °C at 3.75 GHz (−1.42 LSB) and 4.5 GHz (−1.59 LSB). No row holds the readings of bench interp, and row monitor_accuracy judges those of bench loop.

The first run at ff, 125 °C and N = 16 stopped without figures, because the rising crossing of phase 9 fell 0.04 ps before the start of the period that bench interp reads, and the next one 0.01 ps past its end. Bench interp now takes each crossing as the first one at or after the start, searching an eighth of a period past the end, as bench interp_mismatch does. The stored waveforms of the other 65 runs give the same steps with either search, and the table shows the rerun.

With the first-cut ring a first sweep with setting 0 at ss and 4.0 GHz gave 1.202 there, 0.002 over the limit, at an edge of 1.70 spacings (doc/failures/monitor-load-index-4ghz.md).

## Refit to the scaled ring

Scaling the ring stage and band elements by 1.75 moved the top bands up more than the bottom ones, so the search now reaches many N up to two bands lower than with the first-cut ring (5.0 GHz in band 12 in place of 14 at tt, and in 14 in place of 15 at ss). With the table of attempt 2 below, ss then took setting 1 from N = 17 to 20 in place of 0. At 5.0 GHz that gave a bus edge of 2.70 spacings, and the zero-mode pulse was lost in the replica bus. Bench interp at ss and 5.0 GHz read every known delay 10.09 to 10.59 LSB low with steps of 0.861 to 1.100 (sim_cpu_min 1.45), and bench loop at ss read monitor_accuracy 12.81 LSB (doc/failures/monitor-zero-runt.md).

Because bench interp drives the monitor from pulse sources, a setting that gave good steps at one corner and frequency with the first-cut ring gives them again with the scaled ring. The refit therefore keeps each corner's setting at each N where one table on the index can hold them all, and it changes three things.

- Setting 0 is keyed to N = 17 or more and an index of 17 or 18, where ss at 125 °C now runs, in place of band 14 or more and an index of 20 or 21. ss at −40 °C reaches index 18 to 20 from N = 16 to 20 and keeps setting 1.
- The thresholds of settings 1 to 4 move down by one or two, because ss at every N, and tt from 3.0 GHz up, are now reached at a lower index. ss at 2.5 GHz (band 6, index 12) keeps setting 1, and tt at 4.0 GHz (band 9, index 12) still moves to setting 1 there.
- Index 6 and 7 are now shared by tt at 2.5 and 2.75 GHz (bands 3 and 4) and ff at 4.5 and 4.75 GHz (bands 7 and 8). Index 6 keeps setting 4 for tt and gives it to ff at 4.5 GHz (in place of 3), and index 7 gives setting 3 to both (tt at 2.75 GHz had 4). Setting 5 falls out.

The sweep above and the fine-step table give the figures of the refit at every N. To see how close the table comes to a lost zero pulse, bench interp ran at ss with setting 1 forced where the table gives 0.

| Run (bench interp, ss, setting 1 forced) | Band | Steps | Edge (spacings) | Reading errors | sim_cpu_min |
|---|---|---|---|---|---|
| 4.5 GHz | 13 | 0.893 to 1.103 | 2.50 | −0.49 to +0.01 LSB | 1.82 |
| 4.75 GHz | 13 | 0.875 to 1.104 | 2.60 | +0.46 to +0.96 LSB | 1.83 |
| 5.0 GHz (the table of attempt 2) | 14 | 0.861 to 1.100 | 2.70 | −10.59 to −10.09 LSB | 1.45 |

The steps stay within ±20% at every one of these edges, so only the zero-mode pulse limits the edge. At 4.75 GHz the readings already sit about 0.7 LSB high, a zero pulse that is shortened but still clocks the arbiters. The longest edge that the refit table gives in the sweep is 3.59 spacings (ff, 125 °C, 4.25 GHz, setting 7), with readings within 0.34 LSB, and at ss 2.30 spacings (125 °C, 4.0 GHz, setting 1), with readings within 0.61 LSB.

At ss and −40 °C attempt 3 gave setting 1 at 4.75 and 5.0 GHz, where attempt 2 gave 0. Row fine_step_cold holds 5.0 GHz, where setting 1 gives 0.907 to 1.102 at 2.34 spacings and setting 0 gives 0.888 to 1.127 at 1.70, and the readings are within 1.30 LSB with either setting. The product (attempt 4) gives setting 0 there again, because band 15 at N = 20 is also where a hot die lands with the wire load doubled. At 4.75 GHz the refit table gives 0.929 to 1.095 there (band 14, 2.25 spacings, readings −0.64 to −0.14 LSB, sim_cpu_min 1.89), and at 4.5 GHz setting 1, forced before the table was refit and the same as the table's, gave 0.927 to 1.085 (band 14, 2.17 spacings, readings −1.59 to −1.09 LSB, sim_cpu_min 2.01). At 4.0 and 4.25 GHz the setting did not change, and those points were not rerun.

tt at −40 °C and 3.5 GHz, which signoff/pending lists, now reaches band 8 (index 12) and keeps setting 1, with the same steps as before, 0.793 to 1.247 (1.58 spacings, readings −0.23 to +0.27 LSB, sim_cpu_min 2.18). ss at 2.5 GHz (band 6) and tt at 4.0 GHz (band 9) share index 12. More load there from N = 14 up would mend the cold point but also move tt at 4.0 GHz, which rows fine_step_load_low and fine_step_load_high hold, to setting 2, and that was not tried.

## Load table at 4.0 GHz and at −40 °C

The attempts of this section ran with the first-cut ring, whose bands lay one or two higher near the top of the range. They set the settings that the refit keeps.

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

With the scaled ring and the refit table bench interp_mismatch at ss and 4.0 GHz again gave a DNL of 0.846 LSB (band 12, setting 1, INL 0.735 LSB, slew 72.1 ps, sim_cpu_min 5.96). Both settings miss 0.75 LSB at 4.0 GHz, setting 0 through its uneven steps and setting 1 through its longer edge, so setting 1 costs 0.018 LSB there. A load between the two (about half of ld0's 3.7 fF) would put the edge near 2.0 spacings, between the two causes, but the load bits have no such step. No row holds the DNL at 4.0 GHz, and signoff/pending lists it.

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
| 2 | Attempt 1, and setting 1 above index 21 | ss at −40 °C, 4.0 to 4.5 GHz: 0.927 to 1.085 | ss at −40 °C mended; tt at −40 °C, 3.5 GHz, 1.247 |
| 3 | Refit to the scaled ring: setting 0 from N = 17 at index 17 or 18, settings 1 to 4 from indices 12, 9, 7 and 3 | sweep at tt, ss and ff: 0.858 to 1.186, readings within 1.14 LSB; ss at −40 °C: 0.843 to 1.116 | every row met; monitor_accuracy 0.47 LSB at ss; with the wire load doubled, ss at 5.0 GHz lands in band 15, setting 1, and loses its zero (monitor 12.0 LSB, DNL 1.087 LSB) |
| 4 | Attempt 3, and setting 0 for band 15 at N = 20 (the product) | ss at 5.0 GHz, 0.30 fF: 0.970 to 1.056, readings within 0.59 LSB; ss at −40 °C, 5.0 GHz, 0.15 fF: 0.888 to 1.127 | the doubled-load points of attempt 3 mended (doc/wire_load_study.md) |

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

Bench interp_mismatch at ss on the schematic netlists, 20 seeds at each frequency, with the scaled ring and the refit table (`signoff sim signoff/clamon.toml interp_mismatch --corner ss`):

| Figure | 2.5 GHz (band 6, setting 1) | 5.0 GHz (band 14, setting 0) |
|---|---|---|
| DNL | 0.677 LSB | 0.682 LSB |
| DNL a seed | 0.47 to 0.68 | 0.42 to 0.68 |
| INL | 0.559 LSB | 0.549 LSB |
| DNL of the input crossings alone | 0.297 LSB | 0.327 LSB |
| Arbiter offsets (rms a seed) | 16.1 to 28.3 mV | 15.1 to 28.2 mV |
| Slew at the arbiter inputs | 86.9 ps (1.74 spacings) | 45.4 ps (1.82 spacings) |
| Missing codes | 0 | 0 |
| sim_cpu_min | 5.76 | 5.57 |

Row dnl is met at both frequencies, by 0.073 and 0.068 LSB. The settings are those of the first-cut ring at both frequencies, and the figures agree with its runs within 0.001 LSB. The stretch figure of 0.5 LSB is out of reach in this architecture. About 0.2 to 0.3 LSB of each seed comes from the fine-step pattern and the phase buffers, which the input crossings alone show, and the rest is the 21 mV of the arbiter's input pair over an edge of 1.7 to 1.8 spacings. Neither term can shrink much, because the edge can't be shorter than about 1.7 spacings without breaking the steps, and no device size lowers the input pair's offset.

## DNL over N

`make -j3 dnl-sweep` runs bench interp_mismatch at ss and 125 °C at every N from 10 to 20 and keeps each printout in build/dnl-sweep. The table below comes from that sweep (bench interp_mismatch, schematic, ss, 125 °C, seeds 1 to 20, the product's load table). The slew is that at the arbiter inputs, and the edge is the slew over 1/(8 f_out). A DNL above 0.75 LSB misses the specification and is marked. The 11 runs took 80.1 CPU-minutes of simulation beside other simulations on the machine.

| N | f_out (GHz) | Band | Setting | DNL (LSB) | INL (LSB) | Inputs alone (LSB) | Slew (ps) | Edge (spacings) | Missing codes | sim_cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 2.50 | 6 | 1 | 0.677 | 0.559 | 0.297 | 86.9 | 1.74 | 0 | 8.30 |
| 11 | 2.75 | 7 | 1 | 0.680 | 0.557 | 0.328 | 82.8 | 1.82 | 0 | 8.15 |
| 12 | 3.00 | 8 | 1 | 0.696 | 0.592 | 0.321 | 80.0 | 1.92 | 0 | 8.04 |
| 13 | 3.25 | 9 | 1 | 0.715 | 0.632 | 0.283 | 77.5 | 2.01 | 0 | 7.90 |
| 14 | 3.50 | 10 | 1 | **0.752, misses 0.75** | 0.677 | 0.235 | 75.4 | 2.11 | 0 | 7.75 |
| 15 | 3.75 | 11 | 1 | **0.803, misses 0.75** | 0.712 | 0.228 | 73.6 | 2.21 | 0 | 7.94 |
| 16 | 4.00 | 12 | 1 | **0.846, misses 0.75** | 0.735 | 0.246 | 72.1 | 2.31 | 0 | 6.23 |
| 17 | 4.25 | 12 | 0 | **0.766, misses 0.75** | 0.539 | 0.534 | 50.8 | 1.73 | 0 | 6.22 |
| 18 | 4.50 | 13 | 0 | 0.716 | 0.544 | 0.457 | 48.8 | 1.76 | 0 | 6.13 |
| 19 | 4.75 | 13 | 0 | 0.692 | 0.545 | 0.387 | 47.0 | 1.79 | 0 | 6.81 |
| 20 | 5.00 | 14 | 0 | 0.682 | 0.549 | 0.327 | 45.4 | 1.82 | 0 | 6.64 |

Four points miss 0.75 LSB, N = 14 to 17 (3.5 to 4.25 GHz), by 0.002, 0.053, 0.096 and 0.016 LSB. The tightest point of the sweep is N = 16 (4.0 GHz, band 12, setting 1) with 0.846 LSB, as in "Load table at 4.0 GHz and at −40 °C". The tightest point that meets the limit is N = 13 (3.25 GHz, band 9, setting 1), 0.715 LSB, 0.035 under it. Row dnl holds N = 10 and 20, where the sweep gives the figures of "DNL results".

The misses follow the two causes found at 4.0 GHz. With setting 1 the edge grows from 1.74 spacings at N = 10 to 2.31 at N = 16 and the DNL with it, while the input crossings alone stay between 0.23 and 0.33 LSB, so the arbiter offsets over the longer edge make the difference. At N = 17 setting 0 gives an edge of 1.73 spacings, and the uneven steps alone reach 0.534 LSB. No seed at any N has a missing code.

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
| ss | 14 | 0 | 0.47 | −0.47 to +0.37 | 11.5 |
| tt | | | 0.50 | | 13.0 |
| ff | | | 0.72 | | 13.2 |

These are transistor runs with the scaled ring. The ss run used the refit table, and every lock row of bench loop is met there as well (model_agreement 11.1%, loop_start 0.82 ppm, zero code 1). The tt and ff figures are those of doc/failures/ring-top-band-wire-load.md, made with the table of attempt 2, and were not rerun with the refit table. That note records neither their band nor their setting. At the bands that bench interp finds at N = 20 (12 at tt and 9 at ff) both tables give the same settings, 1 and 3. With the first-cut ring the monitor read 0.46, 0.52 and 0.87 LSB at ss, tt and ff, and with the scaled ring and the table of attempt 2 it read 12.81 LSB at ss, because the zero-mode pulse was lost (doc/failures/monitor-zero-runt.md). The first cut read 0.51, 1.84 and 0.70 LSB at tt, ss and ff. The landed monitor first read 3.54 LSB at ss, 2.3 to 3.5 LSB high in every cycle, because the zero-mode arbiter clock was cut short (doc/failures/monitor-zero-pulse.md). With the shorter reset pulse, bench interp at ss and 5.0 GHz reads the four known delays −0.19 to +0.71 LSB off.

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
| interp | one corner and frequency, band search included (about 0.5 of it) | 1.3 to 2.4 |
| interp_mismatch | ss, 2.5 and 5.0 GHz together | 11.3 |
| interp_mismatch | ss, 4.0 GHz alone | 5.3 to 6.0 |
| interp | make interp-sweep, 66 runs beside other simulations | 217.2 in all, 1.9 to 4.6 a run |
| interp_mismatch | make dnl-sweep, ss, 11 runs beside other simulations | 80.1 in all, 6.1 to 8.3 a run |
| loop | one corner, N = 20 | 11.5 to 13.2 |
| logic | cases around the plant, tt | 0.25 |

## Fault

tests/faults/interp_weights.patch gives every interpolator's 3:1 node the weights of its 1:3 node (1 unit from the leading bus, 3 from the next). Phases 4i + 1 and 4i + 3 then cross together, after 4i + 2, and bench interp at tt and 2.5 GHz on a patched copy reads a largest step of 30.98 LSB (a backward step taken around the period), so it fails fine_step_high. fine_step_low still passes (0.892), because the backward step wraps. The fault entry in signoff/clamon.toml names fine_step_cold_high, the same figure at ss and −40 °C, which reruns two interp runs in place of six.
